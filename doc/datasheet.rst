leopix datasheet
================

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V. A charge-sensitive amplifier with
Krummenacher feedback integrates the charge that a 100 fF sensor collects, and returns to its baseline at a
constant current, so the time over threshold grows with the charge. A two-stage leading-edge discriminator compares
the amplifier's output with a global threshold VTH, and a 5-bit current DAC moves that threshold pixel by pixel. A
small block of standard-cell logic trims the DAC code on the tester by a successive-approximation search with the
pixel's own test-pulse injection, and holds the code afterwards.

::

    IN ──┬──────────[csa]── VCSA ──[SF]── VSF ─┐
         │  Cf            │                    ├─[disc_input]─[discriminator]── HIT ──┐
         ├──[krummenacher]┘ VREF  VTH─[RC]─[SF]┘        ▲ steered current           │
         └──[inject]◄── VCALH, VCALL, INJ          [dac5]◄── CODE[4:0] ──[trim_sar]◄┘
    IREF ──[bias]── every bias voltage

The sensor collects electrons, so the hit current leaves IN and VCSA rises. The Krummenacher network supplies the
sensor's leakage current as well, up to about half its tail current, and the baseline stays where VREF sets it.

After a large hit the baseline dips for a few microseconds, because the network's hold node K droops while Cf
discharges. Two microseconds after 10 fC, VSF stands 4.4 to 5.0 mV (under 0.1 fC) below its baseline, and a 0.8 fC
hit there fires at every corner (recovery bench, extracted core). At power-up the network pre-charges K from a
replica for about 10 us, so the supplies must ramp from zero. After a short dip of the supply the timer may not
restart, and the CSA then takes longer to settle.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Use
   * - IN
     - in
     - sensor bump; the sensor returns to VSSA
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - digital supply and ground: the discriminator's Schmitt trigger and output inverter, the injection switches
       and the trim logic
   * - IREF
     - in
     - 1 uA reference current into the bias
   * - VREF
     - in
     - CSA baseline, 0.9 V
   * - VTH
     - in
     - global threshold, set once per chip on the tester (about 0.95 V at typical)
   * - VCALH, VCALL
     - in
     - test-pulse levels: VCALL at 0.6 V and VCALH above it by the trim charge's swing. The test charge is
       Cinj (VCALH - VCALL), with Cinj about 5.1 fF
   * - CLK
     - in
     - 40 MHz clock; the logic gates it off while idle
   * - RST_N
     - in
     - asynchronous reset, active low; release it with TRIM_START and CFG_LOAD low
   * - TRIM_START
     - in
     - a rising edge starts a trim search
   * - TRIM_VOTES
     - in
     - high: eight injections decide each bit; low: one
   * - CFG_CODE[4:0], CFG_LOAD
     - in
     - while CFG_LOAD is high the DAC follows CFG_CODE, and the last rising CLK edge before CFG_LOAD falls stores
       the code
   * - HIT
     - out
     - discriminator output on VDDD, high while the signal is above threshold
   * - TRIM_DONE
     - out
     - high when a search has finished, until the next search or reset
   * - CODE[4:0]
     - out
     - the stored code (CFG_CODE while CFG_LOAD is high)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supplies VDDA and VDDD
     - 1.62 to 1.98 V each, 1.8 V typical
   * - temperature
     - 0 to 70 C
   * - sensor capacitance
     - 100 fF to VSSA
   * - signal charge
     - 1 to 10 fC, electrons collected
   * - sensor leakage
     - up to 2 nA out of IN
   * - IREF
     - 1 uA
   * - VREF
     - 0.9 V
   * - clock
     - 40 MHz

The corners named below are tt_1v80_27c (typical), ss_1v62_0c (slow devices, high resistors and capacitors, 1.62 V,
0 C) and ff_1v98_70c (fast devices, low resistors and capacitors, 1.98 V, 70 C).

VDDA and VDDD need not be equal. The discriminator works from X to Z on VDDA, and its Schmitt trigger on VDDD takes
Z across, so a VTH set with both supplies at 1.8 V still serves when one of them sits at 1.62 V and the other at
1.98 V (supply_split bench, below).

Performance
-----------

The figures come from the CI run on commit 13518aa (``CI=true bash .ci/run`` in a fresh clone). Extracted means
the bench simulated the extracted core with the other blocks as schematics with junction areas and estimated wire
loads, except the trim and TDC logic, which is simulated from the kit's standard-cell netlists with no junction
areas and no wiring. Schematic means the leaf schematics of the core. Model means the Verilog-A model with its parameters taken at
the same corner from block runs of the extracted pixel. The limits are the specification's, and the ENC figure of
120 e and the time walk of 10 ns are its stretch figures. Limits marked own are the project's own rows, and the
model's HIT edge is an aim that is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - Limit
     - Source
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - 2 fC hit gives one HIT edge
     - 1
     - extracted
     - 1
     - 1
     - 1
   * - HIT edge after a 2 fC hit (ns)
     - 
     - extracted
     - 32.9
     - 32.3
     - 32.6
   * - charge gain at 2 fC (mV/fC)
     - 50 to 90
     - extracted
     - 64.1
     - 55.3
     - 75.0
   * - ENC, no leakage (e rms)
     - 200 (stretch 120)
     - extracted
     - 160.3
     - 155.7
     - 172.0
   * - ToT monotonic, 1 to 8 fC
     - yes
     - extracted
     - yes
     - yes
     - yes
   * - ToT at 8 fC (us)
     - 2
     - extracted
     - 0.66
     - 0.75
     - 0.62
   * - time walk 1.5 to 8 fC (ns)
     - stretch 10
     - extracted
     - 9.5
     - 8.5
     - 8.5
   * - baseline shift, 2 nA at 70 C (mV)
     - 25
     - extracted
     - 0.072
     - 0.076
     - 0.068
   * - false hits with 30 mV supply ripple
     - 0
     - extracted
     - 0
     - 0
     - 0
   * - power, idle with the clock running, ring and TDC logic included (uW)
     - 30
     - extracted
     - 29.5
     - 
     - 
   * - phase margin of the CSA loop (deg)
     - 60
     - schematic
     - 68.4
     - 71.9
     - 64.0
   * - start-up settling (us)
     - 100
     - extracted
     - 30.9
     - 31.4
     - 34.3
   * - Krummenacher tail headroom after start-up (V)
     - 
     - extracted
     - 0.54
     - 0.22
     - 0.89
   * - VTH calibrated for 0.6 fC at code 16 (V)
     - 
     - extracted
     - 0.946
     - 0.938
     - 0.955
   * - VSF sag 2 us after a 10 fC hit (mV)
     - 6 (own)
     - extracted
     - 4.49
     - 4.36
     - 4.95
   * - 0.8 fC hit 2 us after a 10 fC hit fires
     - yes (own)
     - extracted
     - yes
     - yes
     - yes
   * - HIT peak on the 0.50 to 0.80 fC sweep, lowest (share of VDDD)
     - 0.9 (own)
     - extracted
     - 1.007
     - 1.026
     - 1.023
   * - HIT width on that sweep, narrowest (ns)
     - 2 (own)
     - extracted
     - 25.7
     - 25.4
     - 17.1
   * - test pulse against the DC threshold at code 16, read at X's crossing of half VDDA (LSB)
     - -0.5 to 0.5 (own)
     - extracted
     - 0.11
     - 0.37
     - -0.38
   * - VSF against VTHF after a 20 mV step on VSSA or VDDA, worst (mV)
     - 
     - extracted
     - 6.1
     - 6.3
     - 6.7
   * - false hits with those steps
     - 0 (own)
     - extracted
     - 0
     - 0
     - 0
   * - HIT pulses for hits of 2 and 8 fC, VDDA 1.62 V, VDDD 1.98 V, VTH set at 1.8 V
     - 2 (own)
     - extracted
     - 2
     - 2
     - 2
   * - ToT at 8 fC there (us)
     - 2 (own)
     - extracted
     - 0.670
     - 0.753
     - 0.621
   * - trim search against the DC best code (LSB), five seeds
     - 1
     - extracted
     - 0, 1, 1, 1, 0
     - 
     - 
   * - model peak at 2 fC against the transistors (%)
     - 5
     - model
     - 0.19
     - 0.29
     - 0.39
   * - model HIT edge against the transistors, 1.5 to 8 fC (ns)
     - aim 1
     - model
     - 2.9
     - 2.8
     - 3.4
   * - threshold sigma before trim, 200 pixels (fC)
     - 
     - model
     - 0.199
     - 0.215
     - 0.183
   * - threshold sigma after trim, 200 pixels (fC)
     - 0.03
     - model
     - 0.0204
     - 0.0186
     - 0.0204

The power row is the power bench's (``signoff sim signoff/leopix.toml power --corner tt_1v80_27c`` on commit
4e2d53f, 29.466 uW): the column pixel idle with the clock and the time-stamp bus running, its ring and TDC logic
included, with the whole bias master. The trim and TDC logic in that bench are the kit's standard-cell netlists,
which carry no junction areas and no wiring, so the logic's share on VDDD is lower there than the drawn cells will
draw.

The discriminator, trim and spread benches read a code's DC threshold where the second stage's output X crosses
half of VDDA. HIT switches earlier, as soon as X has fallen to the trip point of the inverter after it, 0.4 to
0.55 V below VDDA, so HIT's own DC switching point lies at a lower threshold. The model bench's slow VTH ramp
through the flip at code 16, against its DC sweep of code 16, puts it 1.45, 1.01 and 2.02 LSB lower at
tt_1v80_27c, ss_1v62_0c and ff_1v98_70c (pixel without mismatch, netlists of commit 4e2d53f). Against HIT's own
switching point the 0.6 fC test pulse therefore needs about 1.56, 1.40 and 1.64 LSB more, so it is not within half
an LSB of HIT's DC switching point at any of the three corners.

The two rows with the supplies split come from the supply_split bench (``signoff sim signoff/leopix.toml
supply_split --corner C`` on commit 4e2d53f). CI judges them at ff_1v98_70c alone.

The crossings of the ranges (slow and cold, fast and hot at low supply, passives against transistors) were run
once outside CI on the extracted core (``make crossings`` on commit 1062c42). Every block worked there and every
row was met. They are listed in the
crossings document.

Noise
-----

The ENC is the integrated output noise of ``.noise`` at the discriminator input (VSF against VTHF) over the charge
gain of a 2 fC hit, with no sensor leakage and the trim logic idle. ngspice has no periodic noise analysis, so
this is an estimate for a pixel whose logic is clock-gated. The table gives the largest contributors, from the noise
bench on the schematic core (``signoff sim signoff/leopix.toml noise --corner C --schematic`` on commit 229388c,
read by ``tools/enc_budget.py``). On the extracted core the totals are higher, as the performance table shows.

.. list-table::
   :header-rows: 1

   * - Device
     - Role
     - tt_1v80_27c (e rms)
     - ss_1v62_0c (e rms)
     - ff_1v98_70c (e rms)
   * - krummenacher M4
     - returns the left branch's current from IN to VSSA
     - 95.5
     - 98.3
     - 95.7
   * - csa M1
     - input device
     - 83.1
     - 76.3
     - 92.4
   * - krummenacher M2
     - left device of the pair, gate on VREF
     - 38.8
     - 38.1
     - 43.0
   * - csa M3
     - split current source into the input drain
     - 32.3
     - 28.9
     - 37.0
   * - krummenacher M1
     - tail current source
     - 26.5
     - 24.4
     - 26.5
   * - krummenacher M3
     - right device of the pair, gate on VCSA
     - 21.6
     - 21.2
     - 21.6
   * - bias M2 and M9 together
     - mirrors of IREF into VBP and the Krummenacher reference
     - 27.7
     - 26.6
     - 29.6
   * - all others together
     -
     - 43.2
     - 43.3
     - 44.6
   * - total, schematic core
     -
     - 149.6
     - 146.3
     - 158.0

The Krummenacher device M4, which returns the left branch's current to VSSA, and the CSA input device M1 carry
about three quarters of the noise power. The 120 e stretch figure needs a smaller Cf, which the charge gain window
at ff_1v98_70c does not allow.

Integration
-----------

The sensor must return to the pixel's own VSSA at the bump, never to a ground of the board. The CSA's input device
has its source on VSSA, so IN follows VSSA. A sensor returned to VSSA moves with IN and carries no charge, but a
sensor returned elsewhere passes 100 fF times the step through Cf: 1 fC for a 10 mV step on VSSA, which fires the
pixel at every corner.

VTH is set against the tester's ground, while VSF moves with VSSA for about 150 ns after a fast step. The pixel
therefore takes VTH to its threshold follower through an RC to VSSA (140 kOhm of generic poly and a 1.1 pF MIM,
about 150 ns), so that a fast step on VSSA carries the threshold along with VSF and a slow one leaves it where the
tester set it. The resistor adds 0.05 mV rms at the discriminator input, which moves the ENC from 161.5 to 161.6 e at tt_1v80_27c.

The ground bench (``signoff sim signoff/leopix.toml ground --corner C`` on commit 0f71060, extracted core) steps
VSSA and then VDDA by 10 and 20 mV with 1 ns edges, up and back down, 2 us apart, with VTH calibrated for 0.6 fC at
code 16. It gives the largest excursion of VSF against VTHF toward the threshold after each step, over the level
before it, and repeats the VSSA steps with the sensor on the bench's ground. The worst of the rising and falling
steps is given.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - margin of VTHF over the VSF baseline (mV)
     - 42.8
     - 38.3
     - 50.5
   * - 20 mV on VSSA, sensor on VSSA (mV, fC)
     - 6.4, 0.100
     - 6.6, 0.120
     - 7.0, 0.094
   * - 20 mV on VDDA (mV, fC)
     - 1.1, 0.018
     - 2.2, 0.040
     - 1.3, 0.018
   * - false hits for every 10 and 20 mV step, sensor on VSSA
     - 0
     - 0
     - 0
   * - 10 mV on VSSA, sensor on the bench's ground (mV, fC)
     - 65.1, 1.02
     - 56.7, 1.03
     - 76.3, 1.02
   * - false hits, sensor on the bench's ground
     - 2
     - 2
     - 3

Without the RC the same bench gives 18.9, 19.7 and 18.7 mV for a 20 mV step on VSSA, and a 40 mV step fires the
pixel at ss_1v62_0c. With it, a 40 mV step on VSSA leaves 12.5 mV and a 60 mV step on VDDA 5.6 mV at ss_1v62_0c
(the same bench with larger steps, run by hand). The filter takes out about two thirds of the excursion. It cannot take out more with one pole,
because VSF keeps rising for about 40 ns after the step while the filtered VTH starts at its highest.

Threshold trim on the tester
----------------------------

Each pixel's threshold differs from its neighbours' by the mismatch of its Krummenacher pair, followers,
discriminator and DAC. The trim logic finds, for each pixel, the lowest DAC threshold that still lies above a test
charge injected into its own input. A higher code lowers the threshold by one LSB (3.52 mV at the discriminator
input, 0.055 fC, at tt_1v80_27c, from the discriminator bench on the extracted core, commit 229388c). The benches
take a code's DC threshold where X crosses half of VDDA, while HIT switches at a lower threshold (see
Performance), so the test pulse is not within half an LSB of HIT's own DC switching point.

The search runs in all pixels at once. It starts at code 16 and decides bits 4 down to 0, one step every four
clock cycles. For each bit it sets the bit, waits 8 clock cycles, arms the hit flag, raises INJ for 8 cycles, and
keeps the bit when the pixel did not fire (with TRIM_VOTES high, when at most four of eight injections fired). A
hit counts when HIT rises up to 150 ns after INJ, because its flag then passes a two-flop synchroniser on every
clock edge before the sample. The search then waits 28 cycles for the amplifier to recover from the opposite step
when INJ falls. One trial takes 44 cycles (1.1 us). A search takes 223 cycles (5.6 us) with one injection per bit
and 1763 cycles (44.1 us) with votes. The trial times come from the trial timing bench at ss_1v62_0c: a code step
settles in 17 ns, the test pulse at threshold fires HIT 93 ns after INJ, and the pixel is back within 0.25 mV of
its baseline 780 ns after INJ falls, against 900 ns to the next INJ (``signoff sim signoff/leopix.toml
trial_timing``, extracted core, on the netlists of commit d17e97f).

Production procedure:

#. Power VDDA and VDDD, drive 1 uA into IREF and set VREF to 0.9 V. Run CLK at 40 MHz.
#. Hold RST_N low with TRIM_START and CFG_LOAD low, then release it. Every pixel now holds code 16.
#. Set VCALL to 0.6 V and VCALH above it so that Cinj (VCALH - VCALL) is the trim charge, 0.6 fC (about 117 mV
   with the nominal 5.12 fF, so VCALH near 0.717 V; the test capacitor varies with the capacitor corner, see
   below). Every bench runs at these levels. With both levels at mid-rail (VCALL 0.800 V, VCALH 0.917 V) the
   injection's transmission gates are barely on at 1.62 V and 0 C, part of the test charge arrives late and
   differs from pixel to pixel, the trim copies that into the thresholds, and the threshold spread after trim then
   fails the specification's 0.03 fC at ss_1v62_0c.
#. Set TRIM_VOTES high. Electronic noise of 0.026 fC rms (the ENC of the extracted pixel at tt_1v80_27c) would
   otherwise decide the last bits.
#. Calibrate the global threshold. For a trial VTH, raise TRIM_START for at least two clock cycles, wait for
   TRIM_DONE in every pixel (at least 1763 cycles), and read CODE[4:0] of every pixel. Raise VTH when the median
   code lies below 16 and lower it when above, and repeat until the median is 16. This centres the trim range on
   the matrix, as the benches do on the pixel without mismatch.
#. Run the final search at the calibrated VTH, wait for TRIM_DONE and read CODE[4:0] of every pixel. Store the
   codes on the tester. A pixel that ends at code 0 or 31 lies outside the trim range.
#. At every later power-up, write the stored code of each pixel with CLK running: raise CFG_LOAD for at least two
   clock cycles, with CFG_CODE settled at least one cycle before CFG_LOAD falls and held for one cycle after. The
   code register loads on the rising clock edges while CFG_LOAD is high, so the last of them stores the code, and
   CODE reads it back. With CLK stopped nothing is stored. A search started later overwrites the code.

CFG_LOAD high aborts a search that is running, releases INJ and masks TRIM_START. RST_N low also aborts it and
returns the code to 16. The test capacitor is a MIM capacitor of 4.03 fF at ff_1v98_70c and 6.41 fF at
ss_1v62_0c against 5.12 fF at tt_1v80_27c (model bench, CI run on commit 13518aa), so the trim equalises the thresholds in units of the test charge. Its absolute
value in electrons comes from a calibration of the chip against a known source.

The spread bench draws model pixels at each corner from the transistors' mismatch: 20 seeded runs of the transistor
pixel without its logic give the sigma of the threshold at code 16, of the LSB as a whole, of each bit's step beyond
that, and of the charge gain. Each model pixel gets its own draw of these, and the corner's ENC from the noise
bench as decision noise. VTH is calibrated once on the model pixel without mismatch and held, as on the tester.
The RTL then trims the pixels in d_cosim with TRIM_VOTES high, and each pixel's threshold before trim (code 16) and
after (its final code) comes from its DC threshold and the model's pulse height per charge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - threshold sigma before trim (fC)
     - ``make dispersion``, 1000 model pixels
     - 0.224
     - 0.247
     - 0.206
   * - threshold sigma after trim (fC), row threshold_spread at most 0.03
     - ``make dispersion``, 1000 model pixels
     - 0.0195
     - 0.0212
     - 0.0199
   * - mean threshold after trim (fC)
     - ``make dispersion``, 1000 model pixels
     - 0.629
     - 0.631
     - 0.630
   * - lowest and highest threshold after trim (fC)
     - ``make dispersion``, 1000 model pixels
     - 0.576, 0.692
     - 0.578, 0.731
     - 0.570, 0.680
   * - pixels at code 0 or 31
     - ``make dispersion``, 1000 model pixels
     - 1
     - 1
     - 0
   * - decision noise, the corner's ENC (e rms)
     - noise bench inside the spread bench, extracted core
     - 161.5
     - 156.6
     - 172.8

In the CI run on commit 13518aa the same bench on 200 model pixels gave a sigma after trim of 0.0204, 0.0186 and
0.0204 fC at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c (0.199, 0.215 and 0.183 fC before), with no pixel at the ends
of the range. The transistor trim search on five mismatch seeds at tt_1v80_27c, with the whole pixel and its logic
as transistors and one injection per bit, ended within one code of the best code of a DC sweep of all 32 codes in
every seed.

The figures of ``make dispersion`` come from its run on commit ca7b3ea, which took 11 to 12 minutes a corner on one
core each. The mean lies about half an LSB above the 0.6 fC test charge, because the search keeps the lowest
threshold that still lies above it. The one pixel at code 31 at tt_1v80_27c and ss_1v62_0c lies 3.9 sigma above the
mean before trim, beyond the reach of the trim range, which covers 3.3 to 4.3 sigma of the untrimmed spread on
either side of it (see the open items).

.. image:: dispersion.png

Pulses, time over threshold and time walk
-----------------------------------------

.. image:: pulses.png

The pulses above come from the tot bench on the extracted core at tt_1v80_27c with VTH calibrated for 0.6 fC at code
16 (the dashed line is VTHF). The amplifier peaks 50 to 70 ns after the hit and returns at the constant current of
the Krummenacher pair, so the time over threshold rises almost linearly with the charge.

.. image:: tot_walk.png

The lines are the model's (``make timewalk`` on commit e53043b), with each corner's parameters from its own
transistor blocks, and the dots are the extracted pixel's tot bench (``make plots`` on commit fa8976c). Both have VTH
calibrated for 0.6 fC at code 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - time over threshold at 1 fC (us)
     - extracted
     - 0.138
     - 0.155
     - 0.130
   * - time over threshold at 8 fC (us)
     - extracted
     - 0.627
     - 0.709
     - 0.584
   * - time over threshold at 8 fC (us)
     - model
     - 0.618
     - 0.681
     - 0.573
   * - time over threshold at 10 fC (us)
     - model
     - 0.739
     - 0.813
     - 0.687
   * - HIT edge after a 2 fC hit (ns)
     - extracted
     - 31.4
     - 31.6
     - 32.6
   * - time walk from 1.5 to 8 fC (ns)
     - extracted
     - 8.35
     - 8.29
     - 9.29
   * - time walk from 1.5 to 8 fC (ns)
     - model
     - 9.44
     - 9.49
     - 10.16

The model's HIT in the plot and the table comes 3 to 4 ns earlier than the transistors', and its walk is about 1 ns
longer, because the transistor CSA starts about 2 ns late on large hits and the model does not. With the
discriminator after X in the model, ``make timewalk`` on commit a4cab78 gives a walk of 9.95, 9.90 and 10.74 ns and a
time over threshold at 8 fC of 0.627, 0.690 and 0.582 us at the three corners, and the model bench puts the model's
edge 1.0 to 3.1 ns early (see Model). The plot has not been redrawn from that run. The stretch row on time walk is
judged on the transistors, where it is met at every corner.

Model
-----

The Verilog-A model (``model/pixel.va``, built by OpenVAF) stands in for the pixel where a transistor run would be too
long: the threshold dispersion of many pixels, the time walk over the whole charge range and the logic bench. Its
equations follow the circuit. The CSA integrates on Cf with a second-order closed-loop rise and a slew limit. The
Krummenacher pair splits its tail current exponentially between the input and node K, whose capacitor and M4 form
the slow leakage loop. The follower is a source follower in weak inversion, and the threshold moves by the DAC code
times the LSB from its value at code 16, with an offset and an error for each bit. The model bench
(``leopix/model.py``) takes every parameter from block runs of the transistors at the same corner, never from the
pulses it is compared on. Its 2 fC peak at the discriminator input agrees with the extracted pixel within the row
model_agreement.

The discriminator follows the repaired circuit. VTHF rises with a fast step of VSF through the pair's tail until its
follower restores it, a high pass fitted on the block AC run. The first stage is one pole, and X pulls it back
through the second stage's gates as X moves, both fitted together on the first stage's AC response. The second
stage integrates onto X and flattens at its rails. After X come an inverter on VDDA, the Schmitt trigger on VDDD and the
output inverter, so HIT swings rail to rail with a hysteresis of about 0.5 mV at the pair (0.14 LSB at
tt_1v80_27c), and nothing after X feeds back into the first stage. The Schmitt trigger is a state equation with
tanh trips, since OpenVAF compiles continuous-time Verilog-A only. Its trips and the width of the inverter after X come
from a slow ramp of VTH up through the flip at code 16 and back, and the time constants of that inverter and of the
Schmitt trigger with the output inverter from a 5 fC hit. The model has one supply for VDDA and VDDD. The DC threshold of the model is the point where HIT falls as
VTH rises. In an operating point and a DC sweep the Schmitt trigger trips there alone, so a DC sweep of many model
pixels has one solution at every point.

The bench also compares HIT's edge after hits of 1.5, 2 and 8 fC in one transient on each, with VTH 40 mV above the
DC flip at code 16. The model comes 1.2 to 2.5 ns early at tt_1v80_27c and up to 3.1 ns early at ff_1v98_70c, against
an aim of 1 ns, because its CSA starts rising at once where the transistors' VCSA first dips through Cf. That aim
is an open item. The table gives the discriminator's new parameters and the edges (model bench on commit a4cab78,
extracted core).

.. list-table::
   :header-rows: 1

   * - Figure (model bench, commit a4cab78)
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - VTHF's share of a fast VSF step (%), restored in (ns)
     - 7.3, 19.2
     - 6.4, 21.0
     - 8.3, 18.3
   * - first-stage pole (ns), pull of X on it (% of X)
     - 4.10, 1.59
     - 4.36, 1.40
     - 4.09, 1.74
   * - second-stage pole (ns)
     - 46.8
     - 41.7
     - 51.4
   * - Schmitt trips, rising and falling (of VDDD)
     - 0.649, 0.405
     - 0.695, 0.368
     - 0.644, 0.429
   * - inverter after X and Schmitt trigger time constants (ns)
     - 0.48, 0.34
     - 0.74, 0.37
     - 0.28, 0.30
   * - HIT edge after 1.5 fC, extracted and model (ns)
     - 38.66, 37.46
     - 41.23, 40.27
     - 38.24, 36.44
   * - HIT edge after 2 fC, extracted and model (ns)
     - 34.26, 32.46
     - 35.96, 34.47
     - 34.42, 31.84
   * - HIT edge after 8 fC, extracted and model (ns)
     - 29.24, 26.76
     - 30.57, 28.17
     - 29.26, 26.14
   * - worst edge difference (ns), aim 1
     - 2.48
     - 2.40
     - 3.13

.. list-table::
   :header-rows: 1

   * - Parameter (model bench, CI run on commit 13518aa)
     - tt_1v80_27c
     - ss_1v62_0c
     - ff_1v98_70c
   * - Cf as the loop sees it (fF)
     - 10.82
     - 13.11
     - 8.74
   * - closed-loop rise, tau_rise and tau_rise2 (ns)
     - 15.8, 5.00
     - 13.7, 5.07
     - 20.0, 4.96
   * - Krummenacher tail current (nA)
     - 27.8
     - 25.1
     - 29.5
   * - slope factor times UT of the pair (mV)
     - 55.2
     - 51.1
     - 59.5
   * - follower gain, signal and threshold
     - 0.861, 0.859
     - 0.859, 0.857
     - 0.861, 0.860
   * - LSB at the discriminator input (mV)
     - 3.64
     - 2.99
     - 4.29
   * - first-stage pole (ns)
     - 4.11
     - 4.37
     - 4.10
   * - test capacitor (fF)
     - 5.12
     - 6.41
     - 4.03

Trim logic
----------

The trim logic is synthesised to ``sky130_fd_sc_hd`` and simulated as transistors in every bench of the whole pixel.

.. list-table::
   :header-rows: 1

   * - Check
     - Run
     - Result
   * - self-checking bench around the model: 52 model pixels in d_cosim, with targets over codes 0 to 31 and beyond,
       a pixel that fires at code 16 without a hit, noisy pixels with votes, CFG_LOAD and reset in the middle of an
       injection, and the shortest write and start
     - logic bench in the CI run on commit 13518aa
     - 76 checks, 0 failures
   * - outputs unknown after reset, 200 seeded input histories with X and Z before each reset, RTL and gates in
       Icarus
     - reset test in the CI run on commit 13518aa
     - 0 of 76,438 checks
   * - worst setup slack, slow and fast Liberty corners, 5% derate (ns)
     - flow script in the CI run on commit 13518aa
     - 12.65 (slow)
   * - worst hold slack (ns)
     - flow script in the CI run on commit 13518aa
     - 0.114 (fast)
   * - detailed-route violations
     - flow script in the CI run on commit 13518aa
     - 0

The search steps on a second gated clock, once every four CLK cycles, while a two-bit divider, the start detector
and the HIT synchronisers see every edge of the first. The pixel benches simulate the logic as synthesised by Yosys
(157 cells), with a clkbuf_8 after each clock gate. The routed block from the stock flow has its own synthesis, port
buffers and a clock tree at each gate. A one-off OpenSTA comparison of the two, made on the logic with one gated
clock and not kept, put the routed block's clock at the flops 0.3 to 0.4 ns later at the slow corner, with 0.1 ns of
skew, and INJ 0.6 to 0.9 ns later. Against the 25 ns cycle and trial windows of at least 150 ns this moves no figure
of the pixel. It has not been repeated on the divided clock. We keep the synthesised netlist in the pixel benches
until the logic's layout is final.

Core layout
-----------

.. image:: core_layout.png

The drawn core holds the CSA, the Krummenacher network and the discriminator input pair, with the pairs in common
centroid. It is DRC clean in Magic and KLayout, matches its schematic in LVS, and covers 9664.6 um2. The other blocks
are schematics in every bench, with junction areas and estimated wire loads, except the logic's standard cells,
whose kit netlists carry neither.

Column
------

Sixteen pixels stand in a column at a 130 um pitch, with one bias master, one PLL, one Gray time-stamp counter and
one readout block at the column's foot. Each pixel measures its hit's time of arrival (ToA) against the 40 MHz
clock, refines it with a ring oscillator of its own that runs only from the hit to the next CLK rising edge (fToA),
and counts its time over threshold (ToT) in clock cycles. The foot reads out only the pixels that were hit, one
27-bit word each at SOUT. The column is a first cut at tt_1v80_27c: every block is a schematic or synthesised
logic, none of it is drawn yet, and the other corners and mismatch have not been run.

.. code-block:: text

                 column foot                                    pixel k (of 16)
    IREF ─[col_bias]── one current a pixel ───────────────┬──────► pixel bias diodes ── analog pixel ── HIT
    CLK ──[col_pll]── VCTRL (ring at 640 MHz) ────────────┼──────► [gro] ◄── RUN ◄── hit flop ◄────────┘
    CLK ──[gray]── TS[11:0], steps on CLK's falling edge ──┼──────► [pixel_tdc]: hit flop, ToA, fToA, ToT
           [col_readout] ◄── FLAG[15:0], DATA[22:0] ◄──────┴────── the selected pixel drives the bus
           └─► SOUT, DVALID

Column pins
~~~~~~~~~~~

The analog pins (VREF, VTH, VCALH, VCALL) and the trim pins (TRIM_START, TRIM_VOTES, CFG_CODE[4:0]) are shared by
the 16 pixels and keep their meaning from the pixel's pin table, so a trim search runs in all 16 pixels at once.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Use
   * - IN0 to IN15
     - in
     - the sensor bumps, one a pixel by its address, address 0 at the foot; each sensor returns to its own pixel's
       VSSA
   * - IREF
     - in
     - 1 uA into the column's bias master, which sends one current up the column to each pixel
   * - CLK
     - in
     - 40 MHz; the PLL's reference, the time stamp and the readout
   * - RST_N
     - in
     - low resets the trim logic, the TDC logic, the Gray counter and the readout
   * - CFG_ADDR[3:0], CFG_LOAD
     - in
     - CFG_LOAD high loads CFG_CODE into the pixel at address CFG_ADDR; CFG_ADDR must be steady while CFG_LOAD is high
   * - READ_CODES
     - in
     - high reads every pixel's trim code in turn instead of hit words
   * - SOUT, DVALID
     - out
     - the serial words, most significant bit first, one bit a CLK cycle; DVALID is high over each word's bits

The PLL's charge pump takes its own 5 uA reference, which a chip shares among its columns.

Time measurement
~~~~~~~~~~~~~~~~

A pixel's hit flop rises with HIT. It starts the ring, and the first CLK rising edge after it latches the time
stamp TS as ToA and stops the ring. The ring's cycles from the hit to that edge are fToA, so the hit came fToA ring
periods before the edge. The hit time in the column's clock is

    t_hit = ToA x 25 ns - fToA x T_ring + t_0,

with ToA converted from Gray to binary, T_ring = 1.5625 ns at lock and t_0 a fixed offset, which the tester finds
once with test pulses at known times. fToA has five bits, because at the fast end of the ring's range a hit
just after an edge counts 16 or 17. A hit within a few picoseconds of an edge may read either this TS with a small
fToA or the next TS with 16 or 17. Both give the same hit time within a bin. TS steps on CLK's falling edge, so it is
steady 12.5 ns either side of every latching edge whatever the clock's skew along the column. TS wraps every
102.4 us.

The hit time is that of the discriminator's edge, which walks with the charge by 8.3 to 9.3 ns from 1.5 to 8 fC
(see Pulses, time over threshold and time walk). As in every ToA and ToT chip, the walk is taken out off-line with
ToT, from the table of edge time against ToT in that section.

Readout
~~~~~~~

A pixel raises FLAG once HIT has fallen, or once ToT is full, and holds its word, ignoring further hits, until
the foot reads it. The foot selects the lowest-numbered pixel with FLAG high, takes its word from the column's bus
one CLK edge later together with its address, and clears the pixel. The 27 bits then leave at SOUT, most
significant first, on CLK's rising edges, with DVALID high for exactly 27 cycles. The next word follows without a
gap, so the column reads 1.48 million words a second. Only a hit pixel drives the bus, so a readout costs energy
per hit and nothing while the column is quiet.

.. list-table::
   :header-rows: 1

   * - Bits at SOUT
     - Field
     - Contents
   * - 26 to 23
     - address
     - the pixel's address, 0 to 15, with 0 at the foot
   * - 22 to 11
     - ToA
     - TS at the CLK edge after the hit, Gray coded
   * - 10 to 6
     - fToA
     - ring cycles from the hit to that edge
   * - 5 to 0
     - ToT
     - CLK cycles with HIT high, 0 to 62, and 63 when HIT lasted longer (1.6 us)

With READ_CODES high (it passes a two-flop synchroniser) the foot reads the pixels' trim codes in turn, from address
0, in words of the same length: the address, 18 zeros and the 5-bit code. Hit words wait meanwhile.

Power
~~~~~

The pixel's power row counts the column pixel as a whole, its ring and TDC logic included, idle with the clock and
the time-stamp bus running: 29.47 uW at tt_1v80_27c against 30 uW (power bench, extracted core, the other blocks
as schematics, CI run of 6954dbf). The TDC adds 2.0 uW of it, most of it the decision flop and the
clock gate, which see every CLK edge. The row also carries the whole bias master (3.6 uW), which 16 pixels share in
a column. The time-stamp bus is driven from the foot, and a pixel's sixteenth of it would be about 0.6 uW more
(calculated). A hit adds the ring's run of up to 25 ns and one readout.

The foot is counted apart, because in a matrix one PLL serves the whole chip and the other blocks one column each.

.. list-table::
   :header-rows: 1

   * - Foot, tt_1v80_27c, schematic
     - Figure
     - Run
   * - PLL at lock, its 5 uA reference included (uW)
     - 128.9
     - pll bench
   * - foot logic idle, Gray counter and TS bus running (uW)
     - 76.0
     - foot bench
   * - foot logic, one hit's readout above idle (pJ)
     - 16.0
     - foot bench
   * - the hit pixel's flag and bus drivers, one readout (pJ)
     - 13.3
     - foot bench
   * - bias master, its 16 outputs loaded (uA from VDDA)
     - 16.96
     - foot bench

Column figures
~~~~~~~~~~~~~~

All figures are at tt_1v80_27c on schematics, the pixel's core included. Rows marked own are the project's own rows
for the column. The pll, column_bias, readout, reset and foot benches are part of CI (CI run of 6954dbf). The tdc bench
(``make tdc``) and the column bench (``make column``) run for about 50 minutes each and are run by hand.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (own)
     - tt_1v80_27c
     - Run
   * - PLL lock from power-up (us)
     - 20
     - 4.65
     - pll bench
   * - replica ring at lock (MHz)
     - 640 within 0.5%
     - 640.03
     - pll bench
   * - a pixel's ring at lock, 16 periods (ns)
     - 1.5625 within 5%
     - 1.548
     - pll bench
   * - fToA bin width, mean and worst (ns)
     - 1.5625 within 5% (mean)
     - 1.545 and 1.520
     - tdc bench
   * - DNL and INL (bins)
     - 0.5 and 1
     - 0.017 and 0.041
     - tdc bench
   * - hits 50 ps either side of a CLK edge read more than a bin off
     - 0
     - 0
     - tdc bench
   * - pixels' input-device and Krummenacher currents, worst deviation from the pixel at the foot (%)
     - 2
     - 0.033
     - column_bias bench
   * - HIT pulses after 2 fC in pixel 8, and in pixels 7 and 9, at a 0.6 fC threshold
     - 1, and 0
     - 1, and 0 and 0
     - column bench
   * - word at SOUT for that hit, and its hit time against HIT's crossing (ns)
     - the right word
     - right, -0.25
     - column bench
   * - pixel 8's running ring in the VSF of pixels 7 and 9, peak to peak (mV)
     -
     - 0.64 and 0.72
     - column bench
   * - words read wrong, lost or twice, 16 pixels at gate level
     - 0
     - 0 of 182,033 checks
     - readout bench
   * - outputs unknown after reset, RTL and gates
     - 0
     - 0
     - column reset test
   * - bits at SOUT read wrong, col_foot on transistors
     - 0
     - 0
     - foot bench

In the column bench the neighbours' VSF moved 0.42 and 0.48 mV in a window as long before the hit, which holds a
CLK edge, so the ring adds little to what the clock already does, far from the 0.6 fC threshold (about 38 mV).

Open items
----------

These stand in the project's pending list and are printed by every CI run.

- ENC stretch figure: 172.0 e rms at ff_1v98_70c on the extracted core, against the stretch figure of 120 e. It needs a
  smaller Cf, which the charge gain window at ff_1v98_70c does not allow.
- Trim range: plus and minus 5 sigma of the untrimmed threshold take 125% of the 31-LSB range (``make mc SEEDS=20``
  on the extracted core, with the Schmitt output stage). In ``make dispersion`` one model pixel of 1000 ended at
  code 31 at tt_1v80_27c and ss_1v62_0c (before the repairs after the drawn core; not rerun since). The attempts on
  the discriminator's mirrors, the LSB and the first stage's gain are recorded in the design failures. More gain at
  the same pole needs about three times the gm in the drawn core's discriminator pair.
- Test pulse against DC threshold at the crossings: the 0.6 fC pulse needs 0.83 LSB more than the DC threshold at
  ss_1v62_0c with low passives, and fires 0.77 LSB below it at ff_1v98_70c with high passives. The locked corners
  hold half an LSB.
- Model HIT edge: the model's edge after 1.5, 2 and 8 fC comes 2.4 to 3.1 ns before the extracted pixel's, against an
  aim of 1 ns, because the transistor CSA starts late on large hits and the model's does not.
- Run time of the transistor trim search: one seed takes about 25 minutes in CI against an aim of 12, most of it in
  the clock edges of the logic as transistors, and the whole CI takes more than the 30 minutes it aims at.
- The column: it has run at tt_1v80_27c only, its ring's cycle mismatch (the column_mc bench) is not built, and
  none of its blocks is drawn, so the 130 um pitch is still the plan's estimate. The tdc and column benches are run
  by hand, outside CI.
