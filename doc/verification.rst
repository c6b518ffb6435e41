Verification
============

Every row of the specification and every row of the project's own is judged by ``signoff run`` on the benches and
commands below. This page says what each of them drives and measures, how the long runs are made, and where
things are. The figures themselves are in the README's results and in the datasheet.

Benches of the pixel
--------------------

Every pixel bench drives each pin through a source impedance (1 kOhm on signal pins, 1 Ohm on supplies), loads
HIT with a ``sky130_fd_sc_hd__inv_1``, and runs the 40 MHz clock into the trim logic, which stays clock-gated unless it
searches. The logic stays as transistors where it acts or is loaded (pixel, ripple, power and the trim search).
The noise, tot, leakage, start-up, discriminator and mismatch decks use the pixel without its trim logic
(``spice/pixel_analog.spice``), which takes CODE from the pins' source impedance, and the trial timing deck wires the
analog blocks alone. Benches that need a threshold first
bisect VTH in six steps from 0.90 to 1.00 V until a 0.6 fC hit at code 16 just fires (``benches/calibrate.spice``),
as a tester sets the global threshold. The start-up bench holds the clock low, because the logic sits in reset through the ramp.

The bench's 1 uA reference goes into the column's bias master (``xschem/col_bias.sch``), as in the column, and one
of its outputs feeds the pixel's IREF pin. The master is placed after the pixel in every deck, so the pixel's
mismatch draws keep their order. Its other 15 outputs stay open. An open output's drain rises to VDDA and carries
no current, so the supply holds the master's own 2 uA and the one pixel. The power row therefore carries the whole
master (3.6 uW at typical), which a column shares among 16 pixels. The stability and trial timing decks feed their
blocks the same way.

The noise bench checks its operating point against its own transient before the hit (VCSA, VSF, IN and the
input device's current) and stops with an error when they differ. It first runs 95 ns of transient and takes VCSA,
IN and the Krummenacher node K from its last point as the guess for the operating point, which then converges
directly at every corner. Its report (``benches/noise_report.py``, ``post.log`` of each run) fails when ngspice
needed gmin or source stepping for the .noise operating point, and names the five largest noise contributors. The
stability bench likewise takes VCSA, IN and K from a first operating point as the guess for its two .ac runs, which then
converge directly at every corner.

The trim command (``leopix/trim.py``) calibrates VTH once on the pixel without mismatch and holds it for the seeded
run, so each seed keeps its own offset. The SAR then runs on the whole pixel with the logic as transistors under
Gear integration with a truncation error tolerance of 1 and a 5 ns step bound, for as long as the trial timing in
``rtl/trim_sar.sv`` needs (5.8 us). The command prints the worst 20 to 80% edge of both gated clocks at the flops
(``clock_slew_ns``). It stops with an error unless every INJ pulse sits within 2 ns of the RTL's trial timing
(``injection_error_ns``), so a phase counter that skips a count fails the seed, and when a CODE pin changes more
than 2 ns away from a decision edge, so a flop that flips by itself fails it too. The DC sweeps of all 32 codes
run on the same seed with the logic's instance left out and its outputs held by sources. That instance is the last
in the pixel, so the analog blocks draw the same mismatch, which the command checks on three operating-point
voltages before it sweeps. The drive's bias master, which the other decks place after the pixel, goes into the
whole pixel just ahead of the logic in this command's decks, so that it too draws the same mismatch with and without
the logic. The best code is the one whose DC threshold, read where X crosses half of VDDA as in the
discriminator bench, lies nearest the height of the SAR's own test pulse. HIT switches at a lower threshold than
that point, so the best code by HIT's own switching point can differ.

The recovery bench (``benches/recovery.sp``, the pixel without its logic) puts a 10 fC hit at 0.5 us and a 0.8 fC hit
2 us later, from a second source of its own, in one transient after the VTH calibration. It prints how far VSF
stands below its baseline 1, 2 and 5 us after the large hit, the droop of the Krummenacher node K, and whether the
small hit fires HIT (past 0.9 V, as in the calibration). The 5 us figure includes the small hit's own share of the
sag. It takes about 7 s a corner.

The trial times of the trim logic come from the trial timing bench (``benches/trial_timing.sp``), which runs the
analog pixel without the logic and drives INJ and CODE through 1 kOhm with 1 ns edges. It bisects VTH until the
trial's 200 ns test injection at code 16 just fires, and prints the HIT delay there and with 3 mV more overdrive,
the time after INJ falls until VSF against VTHF is back within 0.25 mV of its baseline, and the settling of an
8-LSB code step. The figures below are from ``signoff sim signoff/leopix.toml trial_timing --corner C`` on commit
6516fad, extracted core. The search steps every four cycles of 25 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
     - Trial time
   * - code step settled to 0.1 LSB (ns)
     - 18.3
     - 17.3
     - 52.3
     - wait, 2 steps (200 ns)
   * - HIT after INJ, at threshold (ns)
     - 89.0
     - 92.8
     - 91.0
     - inject, 2 steps; the flag must be set by 150 ns
   * - HIT after INJ, 3 mV over (ns)
     - 70.0
     - 71.1
     - 73.5
     - 
   * - back within 0.25 mV after INJ falls (ns)
     - 655
     - 780
     - 584
     - recover and wait, 9 steps (900 ns)

The ground bench (``benches/ground.sp``, the pixel without its logic, row ground_step) calibrates VTH, gives the
charge gain from a 2 fC hit, and then steps VSSA up by 10 mV, back, up by 20 mV and back, and VDDA the same, with
1 ns edges 2 us apart in one transient. After each step it prints the highest VSF against VTHF over its level before
the step, in mV and in fC, and the false hits. A second transient repeats the VSSA steps with the sensor on the
bench's ground (``sensor_ground=1`` in the drive), printed only. The VTH filter in the pixel (``xschem/vth_filter.sch``)
leaves 6.4 to 7.0 mV for a 20 mV step on VSSA, with no false hit at any corner (commit 0f71060, about 15 s a
corner); the datasheet gives the figures.

The benches with the logic (pixel, ripple, power and the SAR transient) use ngspice's KLU solver, which takes the
whole pixel's operating point in 1.8 s instead of 8.6 s. KLU had lost that operating point at ss_1v62_0c before
the start-up repair (see the design failures), and converges there now.

Discriminator and runt benches
------------------------------

The discriminator bench (``signoff sim signoff/leopix.toml discriminator --corner C``, the pixel without its logic,
extracted core) gives the offset of the 0.6 fC test pulse against the DC threshold at code 16, the LSB, the
first-stage pole and the DC thresholds of all 32 codes. It reads each DC threshold where X, the second stage's
output, crosses half of VDDA. Since the Schmitt output stage went in, the offset against that point holds within
half an LSB at every corner and is the project's row pulse_minus_dc. HIT switches at a lower threshold, when X has
fallen only to the trip point of the inverter after it, so against HIT's own DC switching point the test pulse is
not within half an LSB at any of the three corners (the datasheet, section Performance, gives the figures). The run at ss_1v62_0c takes about
6 minutes of one core, because most of its DC points step gmin. All three runs are from commit 7cb6251.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - pulse minus DC threshold (LSB)
     - 0.11
     - 0.39
     - -0.37
   * - LSB at the pair (mV)
     - 3.52
     - 3.04
     - 4.18
   * - first-stage pole (ns)
     - 3.54
     - 4.42
     - 3.01
   * - codes missing, of 32
     - 0
     - 0
     - 0
   * - smallest and largest code step (LSB)
     - 1.00, 1.06
     - 1.00, 1.05
     - 1.00, 1.10

The runt bench (``signoff sim signoff/leopix.toml runt --corner C``, the pixel without its logic, extracted core)
sweeps 31 hits from 0.50 to 0.80 fC in 0.01 fC steps, 2.5 us apart, in one transient. Every hit that takes HIT past
10% of VDDD must bring it to 90% and hold it above half VDDD for at least 2 ns, which the rows runt_peak and
runt_width check, and no hit may give two edges (runt_split). The runs below are from commit 13617fb and took
about a minute a corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - hits that fire, of 31
     - 19
     - 17
     - 18
   * - lowest HIT peak (share of VDDD)
     - 1.003
     - 1.013
     - 1.010
   * - narrowest pulse at half VDDD (ns)
     - 17.6
     - 29.1
     - 25.0
   * - split pulses
     - 0
     - 0
     - 0

The supply_split bench (``benches/supply_split.sp``, the pixel without its logic, extracted core, rows split_pulses
and split_tot_8fc) loads HIT with 5 fF more, for the trim logic's input and its wire. It sets VTH for 0.6 fC at code
16 with both supplies at 1.8 V, as the tester does once per chip, and then runs one transient with VDDA at 1.62 V
and VDDD at 1.98 V and hits of 2 fC at 0.1 us and 8 fC at 1.1 us. Each hit must give one HIT pulse that rises and
falls through half VDDD, and ToT at 8 fC must stay within 2 us. While HIT stays high, ToT runs to the end of the
3.5 us run, so a pixel that never releases fails the row. The bench then sets VTH again at the split supplies and
prints Z's level at idle against Z where HIT falls after a 2 fC hit, which is the Schmitt trigger's release. The
rows are judged at ff_1v98_70c, where VDDD furthest above VDDA is hardest on the output stage. A run takes about
15 s; the figures are in the datasheet.

Model and threshold spread
--------------------------

The Verilog-A model (``model/pixel.va``, built by OpenVAF) stands in for the pixel in the spread, the logic bench and
the long sweeps. ``model/pixel_analog.spice`` gives it the pins of the pixel without its trim logic, so the pixel
benches' drive runs it unchanged. The model bench (``leopix/model.py``) takes every parameter from block runs of the
transistors at the corner it runs at, with the extracted core and the other blocks as schematics, and none from the
pulses that it is judged on. The Krummenacher tail current and the pair's slope come from a DC sweep of the sensor
leakage past compensation, where M4 is off and the left branch carries the leakage, and M4's slope from the same
sweep below it. Cf, the closed-loop rise and the Krummenacher tail capacitance come from the AC response to a
current at IN, and the followers from DC sweeps of VREF and VTH and one pole in AC. The follower's large-signal
slope and the CSA's slew rate come from a 5 fC hit. The LSB comes from DC flips at codes 15 and 17. The first
stage's pole and the pull of X on it come from AC at code 16, fitted together, and the second stage from the same
run. VTHF's rise with VSF comes from the AC response to a current at IN. A ramp of VTH up through the flip at code
16 and back gives the DC threshold (where HIT falls), the width of the inverter after X and the Schmitt trigger's two trips,
and the 5 fC hit gives their time constants. The bench then runs the model and the transistors on the same 2 fC hit
and prints the model's peak at the discriminator input against theirs, and runs one transient on each with hits of
1.5, 2 and 8 fC and prints HIT's edges and the worst difference (``edge_error_ns``). It stops with an error if an
operating point came from ngspice's transient fallback, or if ``build/model/pixel.osdi`` is missing or older than its
source. The second-order closed-loop rise and the source follower's exponential rise carry most of the peak's
agreement (design failures). The model's edge comes 1.0 to 3.1 ns early, against an aim of 1 ns that stays open,
because the transistor VCSA dips through Cf on large hits and starts late, and the model's does not.

The spread bench (``leopix/spread.py``, row threshold_spread) runs at every corner. It takes the model card as the
model bench does, calibrates VTH on the model pixel without mismatch until 0.6 fC at code 16 just fires, and holds
it. It then runs 20 seeded draws of the transistor pixel without its logic (``leopix/blocks.py``). A bench source
servoes VTH in each until the discriminator's second-stage node sits at mid-supply, which gives the DC flip at codes
16, 0, 1, 2, 4 and 8 in one operating point each, and a 2 fC transient gives the charge gain. From these come the
sigmas of the threshold at code 16, of the LSB as a whole, of each bit's step beyond it, and of the charge gain. The
corner's ENC comes from the noise bench's own deck. The bench draws 200 model pixels (fixed seed) from these sigmas,
adds the ENC to each as seeded noise on its VTH, and lets the RTL trim them with TRIM_VOTES high in ngspice's
d_cosim (``leopix/sar_array.py``, 40 pixels a deck). Each pixel's threshold before trim (code 16) and after (its final
code) is its DC flip set against the model's pulse height per charge. ``make dispersion`` runs the same bench on 1000
pixels a corner, and the datasheet gives its figures.

Trim logic
----------

The logic bench (``leopix/logic.py``) runs ``rtl/trim_sar.sv`` in Icarus inside d_cosim around 52 model pixels with one
typical card. Each pixel's offset sets the code it should trim to, and the expected code comes from the model's own
DC thresholds of all 32 codes, never from the RTL. Among the cases are targets across the whole range and beyond it,
a pixel that fires at code 16 without a hit, noisy pixels with votes (which may miss by one code, since a miss of two
needs a wrong vote 1.5 LSB from the threshold), CFG_LOAD and reset in the middle of an injection, and the shortest
write and start that the datasheet allows. The Icarus link carries 32 bits a port and an XSPICE instance with about
390 connections crashes ngspice, so the harness splits larger arrays into decks of 40 pixels.

The reset test (``leopix/reset.py``) drives 200 seeded input histories before each reset, with X and Z on the inputs,
searches cut short, CFG_LOAD held high, HIT toggling and the clock running or stopped, on the RTL and on the gate
netlist with the kit's functional cell models, and counts every output that is X or Z from 5 ns after RST_N falls.

``flow/flow.py`` runs the stock OpenROAD flow on the logic at 40 MHz with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners, a 5% derate and HIT as a clock of its own, whose paths into the CLK domain keep one
period as a bound and no hold check. Both gated clocks of the logic (every CLK edge, and every search step) are
clocks derived from CLK through their gates, so the flow times every path between them within one CLK period, which
is stricter than the step's four. Its tree script builds a tree at each gate's output. The pixel benches simulate
the logic as ``rtl/synth.tcl`` synthesises it, with a clkbuf_8 after each clock gate, not the routed block, which has
its own synthesis, port buffers and clock trees. A one-off OpenSTA comparison of the two netlists at the slow and
fast Liberty corners (made while writing the flow script for the logic with one gated clock, not kept) put the routed
block's clock at the flops 0.3 to 0.4 ns later at the slow corner, with 0.1 ns of skew, and INJ 0.6 to 0.9 ns later.
Against the 25 ns cycle and trial windows of at least 150 ns this moves no figure of the pixel. The comparison has
not been repeated on the divided clock. We keep the synthesised netlist until the logic's layout is final.

Column logic
------------

Each pixel of the column carries ``rtl/pixel_tdc.sv``, and the foot carries ``rtl/col_foot.sv`` with the Gray
time stamp (``rtl/gray.sv``), the readout (``rtl/col_readout.sv``) and the configuration decoder
(``rtl/col_config.sv``). ``rtl/synth_column.tcl`` maps either top to the kit's cells as ``rtl/synth.tcl`` does the
trim logic, and ``make column-logic`` (part of ``make netlists``) writes ``build/logic/TOP.v``, its cell report
``build/logic/TOP.stat`` and the SPICE subcircuit ``build/netlist/TOP.spice``. From commit 8737051:

.. list-table::
   :header-rows: 1

   * - Top
     - Cells
     - Area (um2)
     - Of it in flops and latches
   * - pixel_tdc
     - 88, of which 28 flops, one clock gate and 23 ebufn_2 bus drivers
     - 1,201
     - 701
   * - col_foot
     - 355, of which 88 flops and 23 ebufn_1 bus park drivers
     - 3,787
     - 2,205

In the pixel, HIT's rising edge sets the hit flop, which raises RUN and starts the ring. The next CLK rising edge sets
the decision flop, and everything that depends on the hit's timing follows that one flop: RUN falls, and its rising
output clocks TS into the ToA register. The decision flop sits on the ungated CLK. The clock gate's latch closes on
the same edge, and if the gate alone had to catch a hit that arrives just then, a clipped gated edge could reach some
flops and not others. The gate is enabled by the decision flop instead, so the gated clock starts on the edge after
the decision and never sees the asynchronous hit. The price is the decision flop's clock pin at every edge, 41 fJ a
cycle in the kit's typical Liberty (1.6 uW at 40 MHz), beside 26 fJ for the clock gate's own. ToT counts the gated
edges at which HIT is high, starting with the first one after the decision, and stops at the first edge with HIT low
or at 63. FLAG then rises and the gated clock stops. A hit on a pixel that holds a word, or one that arrives while the
pixel is being cleared, is lost.

The foot selects the lowest-numbered pixel with FLAG high, takes its word from the bus one edge later, clears it
and shifts the 27 bits out at SOUT, most significant first, with DVALID high over them. CLEAR changes only while
SEL is steady, and a new SEL rises one edge after CLEAR fell, so a pixel that is not read never sees both high.
Words leave back to back, 27 cycles (675 ns) each, while flags wait. While READ_CODES is high the foot reads the trim
codes of pixels 0 to 15 in turn instead, and drives the pixels' READ_CODES itself (``PIXEL_READ_CODES``), so that
the pixels switch only between words.

Between words no pixel drives the bus, and its 2 mm of metal would drift towards mid-rail, where the foot's input
gates would draw current. The foot therefore parks it low through its own tri-state drivers (so ``DATA`` is an
inout of col_foot). The park is released on the falling edge before a SEL rises and taken again on the falling
edge after SEL falls, so it never drives against a pixel.

.. list-table::
   :header-rows: 1

   * - SOUT bits
     - Hit word
     - Code word
   * - 26:23
     - pixel address
     - pixel address
   * - 22:11
     - ToA (Gray)
     - zero
   * - 10:6
     - fToA
     - zero
   * - 5:0
     - ToT
     - bit 5 zero, CODE in 4:0

The readout bench (``leopix/readout.py``, ``benches/readout_tb.sv``) runs the gate netlists of 16 pixel_tdc and
col_foot in Icarus with the kit's functional cell models, whose flops switch 0.1 ns after their clock. Each pixel's
ring is a behavioural clock in the testbench, started and stopped by its RUN, at 1.5625 ns in pixels 0 to 13 and at
the ends of its 5% range in pixels 14 and 15. A model in the testbench predicts every word from the hit times alone.
It takes the decision edge as the first CLK rising edge after the hit flop's output, ToA as the Gray count of the
falling edges before it, fToA as the ring's rising edges up to the decision flop's output, and ToT from HIT's level at
the edges that follow. Each word at SOUT is checked for its address, ToA, fToA and ToT against the pixel that was
selected, every selection and clear against the model's state of that pixel, and TS against the model's count at every
edge, one line toggling and stepping half a period away from the rising edge. At every clock edge the bus must show no
X, which is what two drivers against each other give. At the end no pixel may hold a word and every accepted hit must
have been read once. The hits come from a fixed seed. First every pixel in turn gets hits whose hit flop rises 50, 20
and 5 ps before and after a CLK edge on an idle column. Then come three phases of random hits at different rates, with
pairs of pixels hit in the same cycle, some at the same instant, hits placed within 50 ps of an edge, hits long enough
to saturate ToT, and many hits on pixels that are busy. Two code reads with fresh codes interrupt them. The functional
models cannot go metastable, so at the edge the bench checks that the pixel's word follows one decision, while the tdc
bench is to try the same instants on transistors.

.. list-table::
   :header-rows: 1

   * - Readout bench, commit 8737051, seed 1, 8000 cycles a phase
     - Figure
   * - hits accepted, and read with the predicted word
     - 989
   * - hits on busy pixels, ignored as predicted
     - 1,273
   * - edge sweep hits, and random hits within 50 ps of an edge
     - 96 and 275
   * - pairs hit in one cycle
     - 528
   * - words with ToT saturated, fToA of 16 or more, fToA of 17
     - 70, 135, 4
   * - code words read
     - 38
   * - checks, failures
     - 182,033, 0
   * - run time under ``signoff sim`` (one core)
     - 5 to 9 s

The bench catches the planted fault that steps the Gray counter on CLK's rising edge, because TS then changes
0.1 ns after the edge at which the pixels latch it (28,788 failures, all from that check). The words themselves
still match the model, since the counter's flops and the pixels' ToA register switch in the same time step and
Icarus gives ToA the old TS. Which TS a pixel takes in silicon depends on its skew, which only a transistor bench
can show. The readout of the RTL (``--view rtl``) runs the same bench with zero flop delay.

The column's reset test (``leopix/column_reset.py``, ``benches/column_reset_tb.sv``) does for one pixel_tdc and
col_foot what the trim logic's reset test does, on the RTL and on the gates, over 200 seeded histories: inputs
wandering through X and Z, hits with the ring running and the foot reading random flags, and HIT and RING toggling
on their own. Every output is sampled from 5 ns after RST_N falls, DATA only while SEL is high and otherwise
expected high impedance. From commit 8737051 it made 80,140 checks with no unknown output, in 14 to 16 s under
``signoff sim``.

Column bias
-----------

The column's bias master (``xschem/col_bias.sch``) sits at the column's foot. IREF goes into its own diode M1, the
same device as the pixel's IREF diode, and M2 mirrors it 1:1 into the PMOS diode M3. Sixteen PMOS outputs (M4 to
M19, W = L = 4 um, one instance each) then source 1 uA into each pixel's IREF pin, where the pixel's own bias cell
turns it into every bias as before. Because the column sends currents and not gate voltages, a pixel high up the
column sees its VSSA move under its own diode and its mirrors together, and its currents stay put. The master draws
2 uA of its own (IREF and the M2 branch) besides the 16 pixels' currents. A 1 pF MIM on the shared PMOS gate
filters the noise of M1 to M3. The master adds about 1 e rms to a pixel's ENC at every corner (noise bench, 161.3
against 160.3 e at tt_1v80_27c with the reference straight into the pixel). At ff_1v98_70c the noise bench's
device list puts about two fifths of the master's share on the pixel's own output device and most of the rest on M1
and M2.

``spice/column_analog.spice`` holds 16 pixels without their logic (``spice/pixel_analog.spice``) as the subcircuit
``column_analog``, with the master after the pixels so that the pixels draw their mismatch first. Every rail runs up
the column on metal5, 2 um wide, in one 130 um segment a pixel, with the foot at pixel 1's end. At the kit's typical
29 mOhm per square (the Magic technology file's typical extraction style) that is 1.885 Ohm a segment, and each
segment of VDDA, VDDD and VSSD carries about 12 fF to the pixel's VSSA (6.32 aF/um2 and 38.85 aF/um of edge). Each
bias line is metal2, 0.3 um wide, and carries 10.5 fF a pitch lumped at its pixel. Each pixel's 100 fF sensor
returns to its own VSSA, and one ``sky130_fd_sc_hd__inv_1`` on the pixel's rails loads its HIT. Inside the
subcircuit pixel k is ``xpixelk`` on rails ``VDDAk``, ``VSSAk``, ``VDDDk`` and ``VSSDk``, and its bias line is
``IREFk``.

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - ``VDDA VSSA VDDD VSSD``
     - rails at the column's foot
   * - ``IREF``
     - the master's 1 uA reference
   * - ``VREF VTH VCALH VCALL``
     - shared by every pixel, carried without wire resistance (no DC current flows in them)
   * - ``CODE4`` to ``CODE0``
     - the DAC code of every pixel, which the trim logic drives in the whole pixel
   * - ``IN1`` to ``IN16``
     - each pixel's input, with its sensor inside
   * - ``HIT1`` to ``HIT16``
     - each pixel's discriminator output

The column_bias bench (``benches/column_bias.sp`` in ``signoff/column.toml``, row column_bias_match) takes the
operating point of that column with the supplies at the foot through 1 Ohm, code 16 and VTH at 0.95 V, so every
pixel draws its own analog current through the rails. Its report (``benches/column_bias_report.py``) finds the
core's input-device fingers and its Krummenacher tail by their nets in the schematic or extracted core, prints each
pixel's currents against pixel 1's, and fails when the operating point did not converge or a current is missing.
The deck also prints the VSSA and VDDA drops at the top of the column, the master's own current and the farthest
output's resistance and headroom (VDDA less its drain voltage and its saturation voltage). The guess on each
pixel's VCSA, IN and K lets the operating point converge directly at tt_1v80_27c. The run takes 8 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_0c
   * - VSSA drop at pixel 16 (mV)
     - 3.24
     - 3.14
   * - VDDA drop at pixel 16 (mV)
     - 2.99
     - 2.89
   * - column's current from VDDA, master included (uA)
     - 204.5
     - 198.2
   * - master's own current (uA)
     - 2.00
     - 1.98
   * - output resistance, pixel 16's output (MOhm)
     - 164
     - 136
   * - output headroom, pixel 16's output (V)
     - 0.96
     - 0.75
   * - worst input-device deviation from pixel 1 (%)
     - 0.033
     - 0.044
   * - worst Krummenacher tail deviation from pixel 1 (%)
     - 0.014
     - 0.114

The tt_1v80_27c column is ``signoff sim signoff/column.toml column_bias --corner tt_1v80_27c`` on commit 934f54f,
extracted core. The column configuration has the typical corner only, so the ss_1v62_0c column is the same deck run
by ngspice with the header of the pixel configuration's ss_1v62_0c runs, once; its operating point needed gmin
stepping there. Neither run has mismatch. The pixel's input device carries 2.48 uA and its tail 27.5 nA at
tt_1v80_27c, so the column moves them by far less than the 2% we aim at.

Power of the column pixel and of the foot
-----------------------------------------

The power bench (``benches/power.sp``, row power) runs the column pixel (``spice/column_pixel.spice``): the pixel
with its trim logic, its VCTRL filter, its gated ring and pixel_tdc, all as transistors, with the core extracted. It
has its own drive now. A source holds VCTRL at the PLL's locked 0.97 V ahead of the pixel's filter, no hit
arrives, so the ring stays stopped, and SEL, CLEAR and READ_CODES are tied low through 1 kOhm. FLAG and every
DATA line carry 300 fF of column wire, and the idle DATA lines are held low through 10 kOhm, as the foot's park
holds them. TS comes from the foot's Gray counter (``build/netlist/gray.spice``) on CLK, on a supply of its own,
and each TS line carries 150 fF (the column's wire and the other fifteen pixels' inputs), as in the tdc bench. The
row takes what the pixel's own VDDA and VDDD sources deliver from 100 to 600 ns, with the bias master's share as
before. The charge of the TS lines, the pixel's own TS inputs included, comes from the counter's supply and is
counted with the foot (``ts_bus_uw``), not added to ``power_uw``. The bench also prints the stopped ring's swing,
FLAG's highest level and TS1's swing, so that a run in which the ring started, a flag rose or the counter stood
still can be spotted. gro, vctrl_filter, pixel_tdc and gray are library cells of the pixel configuration, so that
signoff simulates them as transistors.

.. list-table::
   :header-rows: 1

   * - power bench at tt_1v80_27c, ``signoff sim`` on one core
     - pixel (commit 32139df)
     - column pixel (commit 4e2d53f)
   * - ``power_uw`` (row: 30 uW at most)
     - 27.455
     - 29.466
   * - ``digital_ua``
     - 0.593
     - 1.668
   * - ``ts_bus_uw``, Gray counter and TS bus on the foot's supply
     - no counter
     - 41.20
   * - run time
     - 53 s
     - 3 min 9 s

The TDC adds about 2 uW, all on VDDD. Since the inverter after X moved to VDDA (commit 4e2d53f) the analog part
draws 26.46 uW and VDDD 3.00 uW. The kit's typical Liberty puts about 2.7 uW on the decision flop's clock pin and
the clock gate, which see every CLK edge. The trim and TDC logic are simulated from the kit's standard-cell
netlists, which carry no junction areas and no wiring, so the VDDD figure is lower than drawn cells will draw, and
the 0.53 uW between the column pixel's figure and the row is not a margin that we claim for the drawn column pixel.
A sixteenth of the TS bus's own charging (150 fF a line at 1.8 V, one line rising every other cycle, so 9.7 uW for
the bus and 0.61 uW a pixel) is counted with the foot, as the architecture counts it, and the row is judged that
way. With the planted fault of the IREF diode in one finger, the same bench on a patched copy of
the tree gives 49.70 uW and fails the row (3 min 6 s).

The bench keeps ngspice's default trapezoidal integration and truncation tolerance, which overstate the logic's
supply power. On the Gray counter alone with its 150 fF lines (500 ns at tt_1v80_27c, run by hand with signoff's
header), the default gives 40.5 uW, trapezoidal at trtol=1 32.4 uW, Gear at trtol=1 31.6 uW and fixed 10 ps steps
31.6 uW. The power bench's own deck from its signoff run folder, run by hand with only that option changed, gives:

.. list-table::
   :header-rows: 1

   * - power bench deck at tt_1v80_27c
     - default
     - trapezoidal, trtol=1
     - Gear, trtol=1
   * - ``power_uw``
     - 29.466
     - 29.285
     - 29.120
   * - ``digital_ua``
     - 1.710
     - 1.609
     - 1.518
   * - ``ts_bus_uw``
     - 41.20
     - 33.01
     - 31.57
   * - run time on one core
     - 3 min 1 s
     - 4 min 45 s
     - 5 min 42 s

The default reads the row 0.35 uW high, which errs on the safe side of a maximum, so the bench keeps the cheaper
setting. The bench's ``ts_bus_uw`` reads
about 30% high, so it is a rough figure, and the foot bench gives the foot's power.

The foot bench (``benches/foot.sp`` and its report ``benches/foot_report.py``, in ``signoff/column.toml``) runs
col_foot as transistors on a supply of its own, under Gear at trtol=1 with a 5 ns step bound (see the design
failures), with CLK at 40 MHz and RST_N released at 2 ns. Every line up the column (DATA, SEL, CLEAR,
PIXEL_READ_CODES, PIXEL_CFG_LOAD) carries 300 fF, TS 150 fF as above, and SOUT and DVALID 50 fF. Pixel 10 stands in
for a hit pixel with pixel_tdc's own cells for its flag and bus, on a supply of their own: a dfrtp_1 set by HIT, the
a21boi_0 that clears it on SEL and CLEAR, and 23 ebufn_2 drivers enabled by SEL10, which drive a word set by sources
(5913750, or 0x5A3C96). The other fifteen flags are held low through 10 kOhm. The col_bias master sits beside it on
its own supply, with IREF from its own source and its sixteen outputs into diodes like the pixel's IREF diode.

The foot's energy is read over two windows of 31 cycles, each from 6 ns before a falling CLK edge: Gray counts 17
to 47 idle, and 49 to 79 with the readout, whose flag rises 2 ns into the second window. TS0 to TS4 step the same
way in both windows, and each holds one rising edge of a higher line (TS5 at count 32, TS6 at count 64), so the
difference of the two energies is the readout's alone. Back-to-back windows from counts 1 and 33 would hold a TS4
edge rising in one and falling in the other, about 0.5 pJ apart. The report samples DVALID and SOUT 1 ns before
every CLK rising edge, as a receiver would, takes each run of DVALID as a word, and compares the first word bit by
bit with the pixel's address and word.

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt_1v80_27c
   * - ``idle_power_uw``, foot logic idle with the counter running
     - 75.97
   * - ``readout_energy_pj``, foot above idle for one hit
     - 15.97
   * - ``bus_drive_energy_pj``, the stand-in pixel's flag and bus drivers
     - 13.34
   * - ``dvalid_cycles`` (foot_dvalid_cycles: exactly 27)
     - 27
   * - ``word_errors`` (foot_word_errors: 0)
     - 0
   * - ``words`` (foot_words: exactly 1)
     - 1
   * - ``col_bias_ua``, the master's supply with sixteen outputs loaded
     - 16.96
   * - ``col_bias_own_ua``, the same less the sixteen outputs
     - 1.00
   * - run time under ``signoff sim`` on one core
     - 16 min 41 s

About two fifths of the idle power is the Gray counter with its loaded bus (31.6 uW under the same integration in the
power bench's deck). The rest is the readout, whose flops take every CLK edge whether or not a word is moving. The
master's own figure is its M2 branch alone, because IREF's 1 uA comes from the reference's source. Energy and idle
power are printed for the datasheet and gate nothing, since the specification gives them no limit. The run is from
commit 0d7c159, and a rerun on e0b0795 gave the same figures in 17 min 10 s. At 17 minutes of one core it is far from
cheap. The same deck under the default integration (5 min 40 s) gave 80.96 uW, 18.90 pJ and 13.42 pJ, high as on the
counter, with every row met, and with a 0.5 ns step bound instead of 5 ns it lost a count.

Column bench
------------

The column bench (``leopix/column.py``, ``make column``) puts a 2 fC hit into pixel 8 of the 16-pixel column and
follows it on transistors from HIT to the word at SOUT. Pixels are numbered by their address on the bus, pixel 0
at the foot, and pixel k sits on the (k + 1)th rail segment of ``spice/column_analog.spice`` (1.885 Ohm and 12 fF a
segment, its bias line 10.5 fF a pitch). The deck is written by the command and holds:

.. list-table::
   :header-rows: 1

   * - Part
     - As
   * - pixels 7, 8 and 9
     - ``column_pixel`` whole on transistors: the pixel with its trim logic, VCTRL filter, ring and pixel_tdc
   * - the other 13 pixels
     - the analog pixel's blocks, the VCTRL filter and the ring on transistors; their trim_sar and pixel_tdc as RTL
       in one d_cosim instance over Icarus
   * - the 13 pixels' outputs
     - FLAG through a ``buf_1`` and each data bit through an ``ebufn_2`` (299 of them) on the pixel's own rails, so
       the FLAG lines and the tri-state bus see the cells that the gate netlist uses; HIT loads an ``inv_1``
   * - the foot
     - col_foot (Gray counter, readout, configuration decoder) as transistors, and the col_bias master
   * - VCTRL
     - the PLL's loop filter and 300 fF of line, held at 0.971 V (the pll bench's VCTRL at lock) by ``.ic``
   * - wires
     - 150 fF on each TS and FLAG line, 300 fF on each data line

The PLL itself is left out: its replica ring would hold the time step near 50 ps for the whole run, while pixel 8's
ring runs for less than one clock cycle. The d_cosim wrapper has 75 inputs and 140 outputs in ports of at most 32
bits, well below the 390 connections at which d_cosim crashed. It gives the DAC codes, RUN and INJ of every quiet
pixel, its FLAG and its drivers' TE_B (SEL inverted, as pixel_tdc's drivers take it) and one 23-bit word, the OR of
the selected pixels' words, which feeds all 299 drivers. Since at most one pixel is selected, each driver then
sees what its own pixel would drive.

The command first calibrates VTH on the analog pixel alone with ``benches/calibrate.spice``, as the pixel's
benches do, for a 0.6 fC threshold at code 16. The column then runs once: one operating point with RST_N low, the
clock (0.2 ns edges through 50 Ohm) from 5 ns, RST_N released at 20 ns, the hit of 2 fC over 3 ns at 100 ns, and a
transient to 1.15 us (``tran 1n``, KLU, one thread), which holds the word's 27 bits at SOUT. Only the nodes the
command reads are saved.

The command reads back from the waveforms:

* HIT pulses of pixels 7, 8 and 9 (rising crossings of 0.9 V).
* The word at SOUT, sampled half a clock period into each bit from DVALID's rise. DVALID must stay high for 27
  periods, and a line between 20% and 80% of VDDD at a sample is an error.
* The word that pixel 8 should hold, from the same run: ToA as the foot's TS lines at the first CLK rising edge
  after HIT, fToA as the ring's rising edges while RUN is high, and ToT as the CLK rising edges after that one with
  HIT still high. ``word_errors`` counts a missing or extra word, each field that differs, and a hit time more than
  one ring period from HIT's own crossing.
* The hit time ToA x 25 ns - fToA x T_ring + offset, with T_ring the ring's mean period in this run. The offset is
  the time of the CLK edge at which TS reads zero, taken from the foot's TS lines at the first edge after reset (see
  below for why no half period is added).
* The ring's crosstalk: VSF of pixels 7 and 9 (``xcore.VSF``, the CSA follower's output into the discriminator's
  pair) peak to peak while pixel 8's RUN is high, against a window as long before the hit and one as long after RUN
  fell. Pixel 8's own pulse starts rising in the same window, so the figure holds its coupling through the rails
  too.

The logic's outputs are unknown in the operating point, so each dac_bridge stands at its output's reset value there
(TE_B high, CODE at 16, the rest low). Pixel 8's local VCTRL still jumps by up to 95 mV about 1 ns into the run
(when the bridges' 1 ns delay ends), with the loop filter's end moving 11 mV; both are back within 0.2 mV of 0.971 V
by 5 ns, long before the hit. We have not traced which line kicks it.

.. list-table::
   :header-rows: 1

   * - Column bench, tt_1v80_27c, schematic core, commit 0e90adc
     - Figure
   * - VTH for 0.6 fC at code 16 (V)
     - 0.9461
   * - HIT pulses in pixel 8, and in pixels 7 and 9
     - 1, 0 and 0
   * - HIT's crossing after the injection's start (ns)
     - 24.28
   * - words at SOUT
     - 1
   * - word read (address, ToA as Gray, fToA, ToT)
     - 8, 6, 4, 8
   * - word expected from the waveforms
     - 8, 6, 4, 8
   * - word errors
     - 0
   * - ring period in the run (ns)
     - 1.5195
   * - hit time from the word against HIT's crossing (ns)
     - -0.25
   * - hit time from the word against the injection's start (ns)
     - 24.03
   * - ring run, RUN high (ns)
     - 5.91
   * - VSF of pixel 7 peak to peak: during the run, before the hit, after the run (mV)
     - 0.64, 0.42, 0.18
   * - VSF of pixel 9 peak to peak: during the run, before the hit, after the run (mV)
     - 0.72, 0.48, 0.20
   * - pixel 8's local VCTRL, largest move from its level before the hit (mV)
     - 16.1
   * - run time of the column deck, one core (s)
     - 3193

The ring's rising edges in pixel 8 came at 126.42, 127.93, 129.46, 131.00 ns with RUN high from 124.59 to 130.50 ns.
The last of them is the ring's return to rest: RUN fell while RING was low, and the fToA counter counted that edge
too, as it should, so a code counts the nearest whole number of ring periods and the hit time needs no half-period
offset. The ring ran 2.8% fast against 1.5625 ns, with VCTRL at 0.971 V at the loop filter; its own kick lifts the
local VCTRL by some 16.1 mV while it runs. The crosstalk into the neighbours' VSF is of the same order as the
clock's own (the window before the hit holds a falling CLK edge, the run's window the deciding rising edge), and
nothing in pixels 7 and 9 came near their threshold.

The run takes about an hour of one core, far past what CI can add, so ``make column`` runs it through its own
configuration ``signoff/column_long.toml`` with rows column_hit_pixel8, column_hit_neighbours and column_word. The
operating point needs true gmin stepping after dynamic gmin stepping fails and takes about 14 minutes (judged from
the logic's simulation time, read from the running process), and d_cosim makes ngspice lower trtol to 1 for the
whole transient (4,548 time points, median step 45 ps). The deck needs about 12.5 GB of memory. The core is the
schematic (``build/netlist/core.spice``), not the extracted layout, and the bench has run at tt_1v80_27c only. The
measurements have their own tests in ``tests/test_column.py``.

Make targets
------------

.. list-table::
   :header-rows: 1

   * - Target
     - What it does
   * - ``make netlists``
     - netlists the leaf schematics with xschem and synthesises the trim logic to ``sky130_fd_sc_hd``, both into ``build/netlist``
   * - ``make typ``
     - the pixel bench at tt_1v80_27c
   * - ``make corners``
     - the pixel bench at every corner
   * - ``make trim CODE_TARGET=0.6fC``
     - the transistor trim search on two mismatch seeds; prints ``sar_code`` and the DC best code
   * - ``make mc SEEDS=20``
     - the pixel at tt_1v80_27c over fixed mismatch seeds: untrimmed threshold, charge gain and baselines per seed, and their spread
   * - ``make test``
     - the Python unit tests and the trim logic's own RTL test in Icarus
   * - ``make check``
     - everything CI runs
   * - ``make crossings``
     - each block's shortest bench at the crossings of the ranges, outside CI (see the Crossings document), about 15 minutes on three cores (``LANES=3``)
   * - ``make layout``
     - draws the core with Magic into ``build/layout`` (``make layout-png`` remakes ``doc/core_layout.png``)
   * - ``make pex``
     - extracts the core and runs its noise bench at every corner, schematic and extracted side by side
   * - ``make model``
     - builds the Verilog-A pixel model ``model/pixel.va`` with OpenVAF into ``build/model/pixel.osdi``
   * - ``make timewalk``
     - the discriminator edge and ToT from 1 to 10 fC on the model at every corner, with its parameters from that corner's transistors, into ``build/timewalk.csv``
   * - ``make dispersion``
     - the spread bench on 1000 model pixels at every corner (``DISPERSION_PIXELS``), each corner's thresholds before and after trim in its ``spread.csv`` under ``build/signoff/dispersion``
   * - ``make plots``
     - the tot bench at every corner, then the datasheet's curves into ``doc/`` from it, ``make timewalk`` and ``make dispersion`` (needs matplotlib)
   * - ``make logic-bench``
     - the trim logic in d_cosim around model pixels
   * - ``make reset``
     - the trim logic's reset test in Icarus, on the RTL and on the gates
   * - ``make column-logic``
     - pixel_tdc and col_foot as gates in ``build/logic`` and as SPICE in ``build/netlist``
   * - ``make readout``
     - the readout bench of 16 pixels and the foot at gate level in Icarus
   * - ``make column-reset``
     - the column logic's reset test in Icarus, on the RTL and on the gates
   * - ``make flow``
     - the trim logic through the stock OpenROAD flow in ``build/flow``
   * - ``make tdc``
     - the tdc bench of the column (``signoff/column_tdc.toml``) at tt_1v80_27c, outside CI for its run time; the Column PLL document describes it
   * - ``make column``
     - the column bench (``signoff/column_long.toml``) at tt_1v80_27c, outside CI for its run time of about an hour

Repository layout
-----------------

.. list-table::
   :header-rows: 1

   * - Folder
     - Contents
   * - ``xschem/``
     - leaf cells: csa, krummenacher, disc_input, discriminator, dac5, inject, bias, vth_filter, and the column's bias master col_bias
   * - ``spice/``
     - the levels above them: core (CSA, Krummenacher, discriminator input), pixel, the pixel without its trim logic, and the column of 16 such pixels on its rails
   * - ``rtl/``
     - the trim logic, the column's pixel_tdc and foot logic, and their synthesis scripts
   * - ``model/``
     - the Verilog-A pixel model and its wrapper in the pixel's pins
   * - ``flow/``
     - the OpenROAD flow's configuration, constraints and hooks for the trim logic, and the script that runs it
   * - ``layout/``
     - the Magic script that draws the core
   * - ``tools/``
     - the gate-netlist to SPICE converter, the core flattener, the layout picture, the extraction comparison, the ENC budget and the datasheet's plots
   * - ``benches/``
     - ngspice decks, one for each transistor row, the discriminator and trial timing decks, and the shared pixel drive
   * - ``leopix/``
     - the command benches: trim search, mismatch (``make mc``), model, spread, time walk, logic and reset, with the model-pixel array in d_cosim, the crossing runs' script, and the ngspice run and log checks they share (``leopix/spice.py``)
   * - ``signoff/``
     - the sign-off configurations of the pixel and of the drawn core, the locked limits and the pending list
   * - ``crossings/``
     - the configuration of the crossing runs, which CI does not run
   * - ``doc/``
     - the datasheet and its plots, the design review, the design failures, the crossings, the extraction results and the core's layout picture
