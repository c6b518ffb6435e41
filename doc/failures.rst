Design failures
===============

Each entry is a failure met while building the circuit, with its cause and the fix that went in. Every figure here
comes from ngspice runs of the schematic netlists, except in the entries on the drawn core, which say where a figure
comes from the extracted layout. None is from a model.

Split source at a third of its current
--------------------------------------
The first operating point at tt_1v80_27c gave the CSA input device 0.86 uA instead of 2.5 uA. The PMOS reference in
the bias was 0.5 um wide and the split source 4 um, and the kit's pfet_01v8 threshold moves by about 0.1 V between
those widths, so the mirror ratio was far off its W/L. Every PMOS mirror now uses the same 1 um finger at the same
length (the split source and pair tail are four fingers), and the NMOS mirrors likewise. The input device then
carries 2.49 uA.

Gate lengths above 20 um
------------------------
A 40 um NMOS for the 1:50 Krummenacher reference gave "could not find a valid modelname": the kit's models stop at
L = 20 um. Two 20 um devices in series then failed to converge at ss_1v62_0c. The reference is now one 20 um NMOS
(about 42 nA against the IREF diode) into a diode of two 20 um PMOS units, so the single-unit tail carries half.

ENC above 200 e
---------------
The first noise run at tt_1v80_27c gave 216 e rms. Above the Krummenacher corner (about 1.4 MHz) the CSA passes the
input device's white noise, amplified by Cin/Cf, up to its own loop bandwidth of about 25 MHz, and the full band was
integrated at the pair. A 200 fF MIM on VSF, matched by one on VTHF, puts a pole near 9 MHz ahead of the pair. The
same bench then gave 177 e, with the charge gain down from 70 to 62 mV/fC at typical.

Operating point lost with KLU at ss_1v62_0c
-------------------------------------------
With ngspice's KLU solver the whole-pixel operating point failed at ss_1v62_0c (pixel bench at 0 C, leakage bench
at 70 C), while the default sparse solver converges on the same netlist. KLU had halved the run time of the long
transients, but every deck now uses the default solver. Only the trim command's SAR transient, which runs at
typical alone, keeps KLU.

Start-up at ss_1v62_0c stops at its first time point
----------------------------------------------------
The start-up bench ramps every supply and reference from zero with all nodes at zero (uic). At tt_1v80_27c and
ff_1v98_70c the CSA settles, but at ss_1v62_0c ngspice stops at the initial time point ("timestep too small"), and
an operating point with the supplies at zero fails there too. Larger gmin, node shunts, Gear integration and
tighter tolerances did not help.

We then took blocks out of the start-up deck one at a time, with a 2 us ramp. The bias cell alone stopped at the first
time point, and so did the core once the bias was mended, while the DAC, the discriminator, the inject cell and the
trim logic each started. Keeping one device of the bias at a time showed M9, an nfet_01v8 of W = 0.42 um and
L = 20 um. A single such device with its drain, gate and source held by sources fails its operating point at the
ss corner (at 0 C and at 27 C) with its gate and drain at 0, 5, 10 or 20 mV, and solves with 20 mV on the drain and
the gate at 0, or with 50 mV on both. At tt it solves everywhere, and so do L = 18 or 19 um at W = 0.42 um and
W = 0.45 or 0.5 um at L = 20 um. L = 19.5 and 19.9 um at W = 0.42 um fail as well. The fault is in the kit's ss
model near zero bias in that size range, not in the supply ramp, so starting the supplies a few millivolts above
zero does not help (all nodes start at zero under uic). The same size was used for the Krummenacher sink mirror
(M6, M7, M8), which is what stopped the core.

The four devices are now W = 0.45 um at L = 20 um. The sink mirror keeps its ratio because its units are alike,
and the Krummenacher reference rises by about 7%, to about 45 nA before it is halved. The whole pixel then starts at
ss_1v62_0c and its CSA output settles in 77.0 us, with 0.22 V across the Krummenacher tail (a hand-run copy of the
start-up deck on the schematic).

Calibrated VTH lost at the first reset
--------------------------------------
The first bench runs calibrated VTH with ``alter`` and then changed the hit charge with ``alterparam`` and ``reset``,
which puts every source back to its netlist value. The measurements after the calibration therefore ran at the
deck's VTH of 0.95 V, and at ss_1v62_0c a 1 fC hit did not fire in the ToT bench. The calibration now also writes
the value into the ``vth`` parameter, which survives a reset.

Pulse needs more overdrive than DC
----------------------------------
On the pixel without mismatch at tt_1v80_27c, the 0.6 fC pulse on which VTH was calibrated stood 2.8 LSB above the
DC threshold at code 16 (``pulse_minus_dc_lsb`` of the trim command), against half an LSB in the plan. The idle side
of the first stage was starved (its diode off, its sink in triode), and the output node X had to swing a long way to
the inverter's trip point. Smaller first-stage sinks (0.7 uA), a stronger PMOS in the output inverter and a 1 fF
estimate for the short X net brought it to 1.8 LSB in the same run. Extra second-stage current (twice the mirror
ratio) made no difference, because the larger mirror loaded both the first-stage outputs and X.

The discriminator bench (``benches/discriminator.sp``, the pixel without its trim logic) prints the same figure
together with the LSB and the first-stage pole, in under a minute a corner. On the old circuit it gave 1.74 LSB at
tt_1v80_27c with a first-stage pole of 9.5 ns, and 1.85 LSB at ff_1v98_70c. The 0.6 fC pulse falls by about
0.75 mV/ns after its peak, so it stays within one LSB (3.1 mV at tt) of its peak for only a few nanoseconds, and the
second stage must move X most of the way to the inverter's trip point with k gm1 times a fraction of an LSB. Two
changes brought it down, each measured with that bench at tt. Shorter diodes and mirrors (L = 1 NMOS, L = 0.5 PMOS
instead of 2 and 1) moved the first-stage pole to about 4 ns, which alone gave about 1.1 LSB. An output inverter
whose trip point sits close to VDDA, where X idles (an LVT PMOS of W = 3 um, L = 0.35 um against an NMOS of
W = 0.42 um, L = 2 um), shortened the swing of X and gave 0.35 LSB at tt, 0.48 LSB at ss_1v62_0c and -0.03 LSB at
ff_1v98_70c. The price is the mismatch of the smaller mirrors, whose gate areas are half of what they were, so the
untrimmed spread grows. NMOS diodes and mirrors at L = 0.5 um with a similar inverter gave about the same 0.34 LSB
at tt with a quarter of the old gate area, so they were not kept.

Trim logic misstepped under trapezoidal integration
---------------------------------------------------
In a 16 us run of the trim logic alone as transistors at tt_1v80_27c (a behavioural pixel firing at code 21 and
above), trapezoidal integration with a 1 ns maximum step toggled two flops on a falling edge of the gated clock at
5.0 us. The phase counter jumped from 58 to 63, one injection was lost and the search ended at code 19 instead of
20. The same transition passed in the other trials, and two runs under Gear integration ended at code 20. The
seed-3 runs under the next heading showed that this is numerical, and that Gear alone does not prevent it.

Trim search on transistors fails on most seeds
----------------------------------------------
In the first whole CI run (five mismatch seeds at tt_1v80_27c, Gear integration), the SAR on the whole pixel ended
at code 9 against a DC best code of 8 on seed 1, and at 24 against 17 on seed 2. On seeds 3 to 5 TRIM_DONE was still
low at 17 us, with codes 15, 17 and 8 on the CODE pins. On seeds 4 and 5 the first injection came three clock cycles
later than on the others, although TRIM_START, the clock and the logic netlist were the same.

A rerun of the seed-3 deck with waveforms saved showed the first injection correct (1.0 us wide) and the second one
3.4 us wide: the phase counter skipped its sample count, as in the trapezoidal run above, so the search ran late.
The logic's own bench passes on the RTL and on the gate netlist in Icarus. We reran the seed-3 deck to 5 us at
tt_1v80_27c three ways, on the same netlist and draw. As it was, the phase counter went from 31 to 0 instead of 32
at 4.031 us (six bits toggle on that edge), so INJ was still high at 5 us. With time points forced every 10 ps
over 2.7 ns at each clock edge from 3.70 to 4.80 us, and nothing else changed, the count ran through and the second
injection was 1.000 us wide (3.756 to 4.756 us). With a clkbuf_8 after the gate, which sharpens the edge at the flops
from about 0.7 ns to 0.3 ns at the simulator's own steps, the counter failed from 0.53 us on and the first injection
came at 2.0 us. The skip is therefore numerical: ngspice steps through a clock edge in a few 0.2 ns steps and solves
the flops' master and slave as if both were open, so the counter's next-state logic races through in one step.
A sharper edge makes it worse. The gated clock is still buffered, because at ss_1v62_0c the gate alone gives a
1.0 ns rise into the 38 clock pins (0.13 ns with the buffer), but the cure for the simulation is in the trim command.

On the buffered netlist, 5 us of the same deck ran through without a skip in three ways: a truncation error
tolerance of trtol=1 (721 s), forced points every 50 ps over 2 ns at each edge (1226 s), and every 20 ps (2671 s).
The unbuffered deck with the default tolerance had taken 475 s. The trim command's SAR transient now runs with
trtol=1, because it refines only where the circuit moves and so costs the least. With it and the shorter trials,
seeds 1 to 3 finished on schedule (223 gated clock edges on seed 3, the last at 5.756 us, as the RTL gives) and
landed 1 LSB above the DC best code. A seed-3 run with trtol=2 also finished on schedule at code 15, in 872 s of
SAR transient against 1040 s with trtol=1, but we have not checked its margin against the skip.

Trim seed longer than 12 minutes
--------------------------------
A trim seed took 1232 to 1536 s in the CI run of 4845e3e, against an aim of 12 minutes. Three changes had gone in
before that run: trials of 44 instead of 120 clock cycles (a 6 us instead of a 17 us SAR transient), KLU, and a
truncation error tolerance of trtol=2 with a 5 ns step bound instead of trtol=1.

On a 1.5 us window of seed 1's SAR deck at tt_1v80_27c (the start and the first trial), the time points lie within
2 ns of the clock edges: about 32 accepted points at each rising edge and 24 at each falling edge, with a median
step of 48 ps, and 23% of the points are rejected. Each point takes about six Newton iterations, and each iteration
about 5 ms of device evaluation, most of it the 1,900 transistors of the trim logic. We ran the same window with
other settings, one at a time. A Newton limit of 40 per point, a 10 ns step bound and trtol=3 each came within 7%
of the reference time, on a machine shared with the other runs. A relative tolerance of 2e-3 cut the time by 17%,
but the phase counter skipped and INJ fell 49 ns late. Device bypass left VSF at 1.19 V instead of 0.42 V. None
was kept.

The rest of a seed is the 32 DC sweeps of its analog blocks. With mismatch, nearly every point of those sweeps goes
through gmin stepping (226 of 228 points in the three coarse sweeps of seed 1), while the same sweeps without
mismatch converge directly. It depends on the seed: in ``make mc SEEDS=20`` on commit 8af4680, which sweeps three
codes a seed, six seeds took 99 to 143 s and the other fourteen 18 to 25 s. A Newton limit of 200 per point, KLU,
node shunts of 1 TOhm and leaving out the first guess did not change it on seed 1, and we have not found the cause. In a run of two seeds beside these experiments
(commit 7240d43) a seed took 1119 and 1388 s, of which the SAR transient was about 1090 s and the DC sweeps about
285 s. In the CI run of 2648b04 the five seeds took 1162 to 1518 s. The aim stays on the pending list.

Code steps near code 16 at ss_1v62_0c
-------------------------------------
In a variant of the trial timing bench at ss_1v62_0c (no mismatch), VTH was bisected until the 0.6 fC test
injection at code 16 just fired (0.9403 V). At that VTH, codes 17, 18 and 24 did not fire while code 20 did, and
code 15 did not. A higher code should lower the threshold, so bits 0, 1 and 3 moved it the wrong way or not at all
there. The trial timing bench therefore takes its one-LSB overdrive case from VTH 3 mV lower at code 16 rather than
from code 17.

Those runs used the netlists from before the start-up repair above, on which gmin stepping failed at ss_1v62_0c and
every operating point came from source stepping. On the present netlists the discriminator bench at ss_1v62_0c
finds the DC thresholds of codes 15, 16 and 17 in order, 2.68 mV apart, with no stepping failure. The other codes
at ss_1v62_0c have not been swept again, so the note stays open until a sweep of all 32 codes runs there.

ENC at ff_1v98_70c from an operating point that never converged
----------------------------------------------------------------
In the CI run before the start-up repair, the noise bench reached its operating point at ff_1v98_70c only through
ngspice's transient fallback, after gmin and source stepping failed, and nothing checked it. In the first whole run
after the repair (a local run of ``bash .ci/run`` in a fresh clone) the same thing happened at ff_1v98_70c, and this
time the .noise analysis ran on a point where the discriminator input carried 0.29 mV rms, so the bench printed
24.5 e against 188 e the run before. That figure passed the ENC row while being wrong.

The noise bench now runs the pixel without its trim logic (``spice/pixel_analog.spice``, CODE held at 16 through
the pins' source impedance), which neither acts nor is loaded during a .noise run. Its operating point then
converges without gmin or source stepping at all three corners. The bench also compares VCSA, VSF and IN at the
operating point with the settled transient before the hit and stops with an error when any differs by more than
2 mV, so a bad operating point fails the row instead of passing it. With both changes, ``signoff sim
signoff/leopix.toml noise`` gives 178.3 e at tt_1v80_27c, 171.5 e at ss_1v62_0c and 188.1 e at ff_1v98_70c,
with the operating point and the transient agreeing to better than 0.1 mV.

Noise and loop-gain operating points through gmin stepping
----------------------------------------------------------
With the first guess of ``benches/guess.spice`` (VCSA at VREF, IN at 0.6 V), the noise bench's operating point
converged directly at tt_1v80_27c and ff_1v98_70c, but at ss_1v62_0c it still went through gmin stepping. Guesses on
the bias lines, the discriminator's outputs or the pair's tail did not help there. A guess on all nodes did, and so
did one on IN (within about 10 mV of its 0.618 V) together with the Krummenacher node K (within a few millivolts of
its 0.592 V). Both move by tens of millivolts over the corners (IN is 0.581 V at tt_1v80_27c and 0.534 V at
ff_1v98_70c), so a fixed guess cannot serve every corner.

The noise bench now runs its 95 ns transient first, takes VCSA, IN and K from its last point as the guess, and then
runs the operating point and .noise. A first version took only IN and K, and ``make pex`` then failed on the
schematic core at ff_1v98_70c, where the report found gmin stepping. There a guess 30 uV off on IN still stepped,
while with VCSA guessed as well a guess 4 mV off on IN converged directly. The bench's report (``benches/noise_report.py``) fails when ngspice's log shows gmin
or source stepping, or the transient fallback, between that transient and the transient of the hit. At all three
corners the operating point now converges directly, with the same ENC as before (161.5, 156.6 and 172.8 e,
``signoff sim signoff/leopix.toml noise`` on the extracted core). Only the first transient's own operating point
still steps at ss_1v62_0c, and nothing is taken from it but the guess.

The stability bench's two .ac runs had the same trouble the other way round: their operating point needed gmin
stepping at tt_1v80_27c and ff_1v98_70c and converged directly at ss_1v62_0c. A guess on VCSA and IN did not help,
and one that also held K did. The bench now takes VCSA, IN and K from a first operating point as the guess for the .ac
runs, which then converge directly at all three corners with the same phase margins (68.4, 71.9 and 64.0 degrees,
``signoff sim signoff/leopix.toml stability``).

Bias-line noise in the ENC
--------------------------
With the noise bench's per-device summary at ff_1v98_70c, the bias cell made a third of the noise power at the
pair: its VBP pull-down (bias M2) 0.95 mV, the IREF diode (bias M1) 0.61 mV and the VBP diode (bias M3) 0.46 mV,
against 2.23 mV in total and 188 e. VBP sets the CSA's split source and load source and the pair's tail, and the
VBP diode's impedance (about 1/gm at 0.5 uA) let the noise of all three through up to the CSA's band. A bench-only
sweep of ideal capacitors gave 159 e with 1 pF from VBP to VDDA, 156 e with 5 pF, and 180 e with 5 pF on IREF
alone, so the IREF line needs no filter of its own once VBP is filtered. VBP now has a 22 um MIM square (about
1 pF) to VDDA in the bias cell. The two largest contributors are now the CSA input device and Krummenacher M4,
about a third of the noise power each (``signoff sim signoff/leopix.toml noise``, ``post.log`` of each corner).
M4's share is the parallel noise of Ik/2 = 10 nA into IN. Lowering it needs a smaller Ik, which lengthens the time
over threshold and takes margin off the leakage compensation, so M4 was left as it is. VBK has no filter, because
its 42 nA charges a filter slowly at start-up. Start-up at ss_1v62_0c with the VBP filter in is 77.1 us.

Charge gain at ss_1v62_0c too close to the limit for extraction
---------------------------------------------------------------
The charge gain at ss_1v62_0c was 54.1 mV/fC on the schematic, against a floor of 50 and a target of 55 before the
core is drawn, because extraction adds capacitance across Cf. Cf is now a 2.1 um MIM square (about 10.1 fF instead
of 11.0 fF). The noise bench then gives 66.6, 58.9 and 79.8 mV/fC at tt, ss and ff, with ENC 149.9, 144.7 and
156.3 e. The smaller Cf makes the Krummenacher discharge (Ik/2 over Cf) steeper in volts, so the 0.6 fC test pulse
stays near its peak for less time: pulse_minus_dc_lsb in the discriminator bench went from 0.35 to 0.50 at tt and
from 0.48 to 0.60 at ss_1v62_0c.

Bench run time with the logic as transistors
--------------------------------------------
``make typ`` took 3 min 50 s: the VTH bisection ran eight transients of 300 ns on the whole pixel, each with its own
operating point, before the 1.2 us run itself. The trouble recorded above with KLU at ss_1v62_0c came from the kit's
ss model at W = 0.42 um and L = 20 um, which the start-up repair removed, and on the present netlists the pixel and
ripple benches converge with KLU at ss_1v62_0c with gmin stepping alone. With KLU the operating point of the whole
pixel takes 1.8 s instead of 8.6 s and the same bench gave the same VTH, gain and edge to all printed digits. The
benches with logic (pixel, ripple, power) now use KLU, and the bisection starts from a 160 mV window with the hit at
40 ns and a 200 ns transient, seven steps to 1.25 mV. ``make typ`` then takes 1 min 38 s. The tot, leakage and
start-up benches, where the logic neither acts nor loads anything but HIT, run the pixel without it
(``spice/pixel_analog.spice``). The tot bench then takes 16 to 27 s a corner.

A different mismatch draw without the logic
-------------------------------------------
For a while the pixel without its logic carried two flip-flops on HIT, as the load that HIT sees in the logic.
The next five trim seeds then stopped in the trim command's own check: VSF and OUTB at the operating point of the
analog blocks differed from the whole pixel by 4 mV and 20 mV, so the DC sweeps would have run on a different draw
from the SAR. With the two flip-flops taken out of the deck of seed 2, its values matched the whole pixel to all
printed digits. So the flip-flops moved ngspice's sequence of mismatch draws for the analog blocks, although they come last
in the netlist. We have not found out how. HIT in the pixel without its logic is loaded by the bench's
inverter alone again. The same trim runs also used ngspice's device bypass, which left OUTB of seed 1 0.13 mV
away from the analog run and took the whole-pixel operating point of seeds 2 and 3 through true gmin stepping.
The SAR transient runs without bypass.

Untrimmed spread wider than the trim range
------------------------------------------
The first ``make mc SEEDS=20`` at tt_1v80_27c, with VTH calibrated on the pixel without mismatch and held, gave an
untrimmed threshold at code 16 of 0.482 fC mean and 0.207 fC sigma (12.6 mV at the pair). The trim range was sized
for 8 mV (0.12 fC), and plus and minus 4.8 sigma now take 126% of its 31 LSB (1.574 fC). All 20 seeds still lie
within reach of code 16, the farthest (seed 7) 8.2 LSB below the threshold without mismatch.

The same run shows where the spread enters. The CSA baseline VCSA moves by 9.0 mV sigma and VSF with it by 9.4 mV,
the replica follower's VTHF at the held VTH by 5.6 mV, and what is left at the pair, the discriminator and the DAC
by 10.8 mV. The Krummenacher pair sets VCSA against VREF, so its offset lands on the baseline directly. By hand, its
LVT PMOS of 1 um by 2 um give about 7.7 mV sigma with a mismatch coefficient of 10.9 mV um, which accounts for most
of the 9.0 mV. The followers (LVT NMOS of 2 um by 0.5 um) and the discriminator's diode loads (1 um by 1 um) are
small too.

Each of these devices cuts its share as the root of its gate area, at the price of capacitance on VCSA, VSF or
the first-stage outputs. We made the Krummenacher pair 2 um by 4 um (four times the area) and both followers 4 um
by 1 um, and ``make mc SEEDS=20`` on those schematics (with the smaller Cf) gave 10.9 mV sigma at the pair (0.162
fC), VCSA 7.1 mV, VTHF 2.8 mV and 8.0 mV left at the pair, the discriminator and the DAC, so 108% of the trim
range. VCSA moved less than the pair's area promised, because the Krummenacher sink mirror's error lands there
too. The discriminator's diode loads were left small, because they set the first-stage pole. The DAC reference
now carries 60 nA instead of 54 nA (bias M11 at L = 14 um), which makes the LSB 3.5 mV at tt. The README gives the
``make mc`` run on the final netlists.

On the drawn core, ``make mc SEEDS=20`` (commit 8d84d29) gave 0.214 fC sigma (13.6 mV) and 120%. To see where the
rest sits, we shifted each transistor's threshold by 5 mV in turn (``delvto``) in the pixel without mismatch and
read the DC threshold at code 16 again, then weighted each shift by that device's threshold spread over the same
20 seeds. This was a one-off script on the netlists of commit 7240d43, which the project does not keep. This puts 12.2 mV sigma on threshold mismatch alone, 9.2 mV of it in the discriminator and 7.9 mV in the
core. The largest terms are the second stage's PMOS mirror (M7 and M8, 1 um by 0.5 um, 4.8 and 4.5 mV), the
first-stage diodes (M1 and M2, 3.7 and 3.3 mV), the second stage's NMOS mirrors (M5 and M6, 3.0 and 2.1 mV) and
the Krummenacher sink mirror in the core (2.6 mV). The DAC adds 0.4 mV.

We then tried three ways to close the gap, with the discriminator bench for the pulse response and ``make mc`` for
the spread, both at tt_1v80_27c on the extracted core.

- A larger second-stage PMOS mirror slows node Y, and the 0.6 fC pulse then needs more overdrive than the DC
  threshold: 0.70 LSB at 4 um by 1 um, 0.47 LSB at 1 um by 2 um and 0.43 LSB at 1 um by 1 um, against 0.015 LSB
  as drawn. With the whole first stage and its mirrors also twice as wide it was 0.83 LSB, with a first-stage pole
  of 7.1 ns instead of 4.8 ns. The 1 um by 1 um mirror, the least costly of these, lowers the mismatch estimate only
  from 12.2 to 11.0 mV. None was kept, because the pulse response is what the trim relies on.
- A larger LSB, through more DAC reference current (bias M11 at L = 10.5 um instead of 14 um), gave an LSB of
  4.52 mV and 0.2285 fC sigma (14.6 mV), so plus and minus 4.8 sigma take 100.0%. The spread grows with the LSB,
  because the DAC's share of current in both diodes raises their gm and with it the weight of every mismatch after
  the pair.
- At L = 9.5 um the LSB is 4.91 mV (0.077 fC), the spread 0.2343 fC (15.0 mV) and the share 94.3%. That LSB alone
  leaves 0.022 fC sigma of rounding after trim, most of the specification's 0.03 fC for the threshold spread after
  trim, before the decision noise of about 160 e (0.026 fC) is counted. We kept the 3.5 mV LSB, because the spread
  after trim is a binding row and the share of the trim range is the plan's margin.

The share stays at 120% and is on the pending list. A pixel further than 4 sigma from the mean cannot be trimmed,
which at this spread is about one pixel in 16,000. Lowering it further needs a discriminator whose mismatch after
the pair is divided by a larger first-stage gain without a slower first stage, or larger devices in the drawn core.

A second round went after the first stage's gain, with the Schmitt output stage (under Runt HIT near threshold) in place unless noted. Each
try ran a hand-run copy of the discriminator deck with the discriminator's netlist edited (extracted core, netlists
of commit 7cb6251), at tt_1v80_27c and where noted at ff_1v98_70c. The bench's first-stage gain is the AC ratio of
OUTB minus OUTA to the pair's input difference, 1.01 as drawn with a 3.54 ns pole and 0.11 LSB of pulse offset
(0.01 LSB with the output inverter before it).

.. list-table::
   :header-rows: 1

   * - Change
     - First-stage gain
     - First-stage pole (ns)
     - Pulse minus DC, tt and ff (LSB)
   * - cross-coupled NMOS of 0.5 um by 1 um beside the diodes (output inverter as before)
     - 2.77
     - 16.3
     - 1.00, 0.80
   * - the same at 0.7 um
     - 4.85
     - 46.6
     - 2.49, 2.23
   * - cross-coupled NMOS of 0.42 um by 1 um
     - 2.51
     - 13.6
     - 0.94
   * - cross-coupled 0.5 um, second-stage NMOS at 1.5 um by 0.5 um (a quarter of the gate area)
     - 2.77
     - 7.2
     - 1.31, 1.05
   * - cross-coupled 0.42 um, second-stage NMOS at 6 um by 0.5 um (twice the current)
     - 2.51
     - 48.2
     - 0.72
   * - sinks of 0.9 uA instead of 0.7 uA (output inverter as before)
     - 1.41
     - 5.1
     - 0.61, 0.09
   * - sinks of 0.9 uA, second-stage NMOS at 4.5 um by 0.5 um
     - 1.41
     - 8.9
     - 0.24
   * - second-stage NMOS at 1 um by 1 um alone (output inverter as before)
     - 1.01
     - 1.7
     - 1.17

None was kept. The first stage's gain times its bandwidth is the pair's gm over the capacitance at OUTA and OUTB
(about 25 fF, 15 fF of it the gate of M5 or M6), so each step of gain slows it by as much, and the pulse offset
also follows the second stage's current into X. The last row shows that: a faster first stage with a third of the
second stage's current needs 1.17 LSB more than the DC threshold.

The budget shows why the discriminator alone cannot close the gap. Plus and minus 5 sigma within 31 LSB of
3.516 mV need 10.9 mV sigma at the pair. The one-off split above leaves about 10.0 mV outside the discriminator
(the root of 13.6 squared less 9.2 squared), so the discriminator may keep about 4.3 mV. Its diodes alone give
5.0 mV, and their share falls only with less current in them or more gate area, which lowers the first stage's
bandwidth in the same way. The second stage's 7.5 mV would have to be divided by about three as well. A first-stage
gain near three at a pole near 4 ns needs about three times the pair's gm, which means a larger tail current in the
discriminator input of the drawn core (2 uA today, with 6.6 uW left in the power row at typical). On the circuit as
kept (commit 7cb6251) ``make mc SEEDS=20`` gives 0.2136 fC sigma (13.64 mV at the pair) and 120.1% for plus and
minus 4.8 sigma, so plus and minus 5 sigma take 125.1%, the same as before the output stage changed.

Core GDS cell named after its folder
------------------------------------
The first layout script saved the cell with ``save build/layout/core.mag``, and Magic then named the cell
``build/layout/core``, in the .mag and in the GDS. The script now changes into the output folder before it saves
and writes the GDS, so the cell is ``core``.

Noise bench aborted on the extracted core
-----------------------------------------
On the extracted core, the noise bench stopped with "incomplete CKTunsetup()" from ngspice right after the operating
point. Its .noise output node was ``xdut.xcore.xdin.VTHF``, and the extracted netlist is flat, with that node named
``xdin_vthf``. signoff renames such probes when the drawn cell is the bench's own instance (``xdut.xdin.VTHF``),
but here the core sits inside the pixel, so the name passed unchanged and named no node. The core's schematic for
LVS and simulation is now a one-level netlist whose inner nets already carry the extracted names (``xdin_VTHF``,
``xkrum_KT``), and the benches and the trim command probe those names, which exist in both netlists.

Charge gain at ss_1v62_0c below 50 mV/fC after extraction
---------------------------------------------------------
The first drawn core passed LVS, but the noise bench on its extraction gave 47.5 mV/fC at ss_1v62_0c against
54.5 mV/fC on the schematic. Magic found 1.6 fF from IN to VCSA, in parallel with Cf, and 8 fF between VSF and
VTHF, whose tracks ran side by side for about 100 um to the discriminator pair at the far end of the row. About a
third of the IN to VCSA part was metal4 over Cf's bottom plate, which Magic extracts as wiring on top of the MIM
device.

The discriminator pair now sits over the two followers, VCSA takes the track farthest from IN in both channels, and
each MIM's top plate is reached through one contact at its edge. IN to VCSA fell to 0.7 fF and VSF to VTHF to
1.2 fF, and the extracted core gives 52.6 mV/fC at ss_1v62_0c (make pex on commit 52c85bf).

ENC row failed on the schematic blocks around the core
------------------------------------------------------
The core's configuration first listed bias, dac5, discriminator and inject as cells with no layout, so that the
noise bench had them. signoff then failed the ENC row because those cells had no layout yet ("met on the
schematic"), although the row is about the core alone. They are no longer listed, and the bench takes them from its own
includes as schematics, and signoff notes that the deck has kit devices that are in no layout.

ENC above 200 e with fast transistors and high passives
-------------------------------------------------------
The first ``make crossings`` run (commit 6211d33) gave 207.7 e rms at ff_1v98_70c_rc_high, where the fast
transistors at 1.98 V and 70 C meet the high resistor and capacitor corner. Against ff_1v98_70c, which has the low
capacitor corner, the larger MIM Cf lowers the charge gain from 73.9 to 50.6 mV/fC, while the noise at the
discriminator input falls only from 2.23 to 1.68 mV rms. A hand-run copy of the noise deck with a per-device summary
put 30% of the noise power in the Krummenacher M4, 20% in the CSA input device and 17% in M2 of the bias at that
case, against 26%, 25% and 18% at ff_1v98_70c.

The filter on VBP and the smaller Cf of 10.1 fF, both under the headings above, took the bias cell's share out and
raised the gain. The run of ``make crossings`` on commit 6e3701c gives 172.4 e at the same case, with 54.4 mV/fC,
and Krummenacher M4 and the CSA input device now carry 41% and 28% of the noise power there (the noise
bench's contributor list).

Test pulse against DC threshold at the crossings
------------------------------------------------
In the same run the discriminator bench gave a pulse-minus-DC offset of 1.35 LSB at ss_1v62_0c_rc_low and
-0.80 LSB at ff_1v98_70c_rc_high, against 0.48 and -0.03 LSB at the locked ss and ff corners on those netlists. With
Cf at 10.1 fF (commit 6e3701c) the two crossings give 1.55 and -0.70 LSB. We have not looked into the cause yet. No
row holds this offset, and the circuit is not changed for it. It stands in the pending list as a find.

Slower pixel with the extracted core
------------------------------------
With the extracted core in the pixel, the HIT edge after a 2 fC hit moved from 20.6 to 31.7 ns at tt_1v80_27c and
the time walk from 5.7 to 8.4 ns (9.3 ns at ff_1v98_70c against the stretch row's 10 ns). The trial timing bench at
ss_1v62_0c gives a recovery of 801 ns after INJ falls, against 520 ns on the schematic core and 850 ns in the trial.
Every operating point of the whole pixel also needed gmin stepping from zero, 1,576 iterations and 12.8 s with KLU
at tt_1v80_27c, so ``make typ`` went from 1 min 38 s to about 4 minutes. A first guess on VCSA and IN
(``benches/guess.spice``) brings that operating point to 64 iterations and 1.1 s, and every pixel bench except
start-up now includes it. ``make typ`` still took 2 min 22 s. We have not yet found which extracted capacitance
slows the edge most.

A hand-run copy of the pixel deck with ``rusage`` showed where the rest went: each of the six bisection transients
took about 8 s and the 500 ns run 27 s of analysis for 1,267 time points, because a time step of 0.5 ns on the
``tran`` line also bounds the step. With ``tran 2n`` in the bisection and the pixel run the same 500 ns take 605
points and 14 s, the calibrated VTH is the same (0.94609 V), the charge gain moves from 63.83 to 63.94 mV/fC and
the edge from 31.5 to 31.3 ns at tt_1v80_27c. ``make typ`` now takes 1 min 13 s.

Model peak 8% off with a one-pole rise
--------------------------------------
The first Verilog-A model had a one-pole closed-loop rise and a linear follower, and its 2 fC peak at the
discriminator input missed the extracted pixel by up to 8%. Taking each part out of the final model in turn at
tt_1v80_27c (model bench runs made while writing the model of commit 229388c) shows where it went: without the second-order rise the peak moves by
-8.1%, without the exponential source follower by -6.3%, without the tail and gate capacitance of the Krummenacher
pair by +2.5%. The model now has all three, with every parameter from block runs of the transistors, and agrees
within 0.3% at every corner. OpenVAF takes ``slew`` as a reserved word, so that parameter is ``slew_rate``.

Model extraction stopped on a larger LSB
----------------------------------------
The model bench found the DC flips at codes 15 and 17 in windows of 5 mV around a guess 4.2 mV from code 16. With
the DAC reference mirror at half its length (the planted circuit fault) the LSB roughly doubles, the flip at code 17
fell outside its window, and the bench stopped with an error instead of printing a figure. A crash is no catch. The
bench now takes coarse sweeps at codes 15 and 17 as well and centres each fine sweep on its own coarse flip. The
first CI run with the fault (commit fa8976c) still stopped at ff_1v98_70c: the coarse sweeps of 30 mV either side
missed code 17, and with the doubled DAC current HIT's transition from 12% to 88% of the supply is about 5 mV wide,
wider than the fine window of 3 mV either side. The coarse sweeps now span 60 mV either side and the fine ones 6 mV.
With the fault the spread bench then runs through and gives 0.033 fC after trim at tt_1v80_27c and 0.035 fC at
ss_1v62_0c, against the 0.03 fC limit.

Seed of the mismatch draws
--------------------------
The spread bench runs 20 seeded draws of the transistor pixel inside one command. A ``.option seed`` after the
header's own seed line changed nothing: seeds 3 and 5 drew the same pixel, because ngspice keeps the first seed
option it reads. The seed line now goes ahead of the header, and two seeds give two draws.

Time step stalled on the noise of the model pixels
--------------------------------------------------
With the extracted model card, the spread bench's first 40-pixel trim stopped with "Timestep too small" at 300 or
400 ns, but each of its pixels ran alone, and the deck ran without the noise sources. The seeded noise on VTH
changed every 100 ns, on the same time points as rising clock edges, and a step that met a clock edge and the
logic's events in d_cosim stalled the step. An RC filter on the noise did not help, and another seed passed by
chance. The draws now change 7 ns after a rising edge, and all five decks of 40 pixels run through.

Limits of d_cosim in this ngspice
---------------------------------
The logic bench first put all its pixels behind one d_cosim instance and one bridge. The Icarus link carries one
32-bit word a port, and a wider port stalls the run with no message. An XSPICE instance with about 390 connections
crashed ngspice ("realloc: can't allocate"), at 47 pixels for d_cosim and with a 196-port dac_bridge. Two Icarus
instances in one ngspice run fail too. A deck now holds at most 40 pixels, each with bridges of its own, and larger
arrays run as several decks.

First-stage pole measured at code 30
------------------------------------
The discriminator bench measured the first-stage response after its sweep of all 32 codes, setting bits 4 and 0
for code 16 but leaving bits 1 to 3 high from code 31, so the pole it printed was that of code 30. With all five
bits set, the pole at code 16 is 3.54 ns at tt_1v80_27c and 3.01 ns at ff_1v98_70c (discriminator bench, extracted
core, commit 229388c), against 4.8 and 4.6 ns printed before.

Flow timing and the clock tree on HIT
-------------------------------------
The stock flow took the SDC's period of 25 ns for 25 ps in synthesis, so ``ABC_CLOCK_PERIOD_IN_PS`` is set. Its clock
tree builder also treated HIT, which clocks the hit flag, as a clock to buffer and put two clkbuf_16 inputs on it,
16 to 18 fF against the 3.5 fF of the pixel's netlist. The tree is now built on the gated clock alone, and HIT sees
4.7 fF in the routed block.

make typ in a fresh clone
-------------------------
Run as the first command in a fresh clone with an empty HOME, ``make typ`` stopped with "there is no file
build/layout/core.mag": since the core was drawn, every pixel bench simulates its extraction, but ``typ`` and the
other targets that run benches built only the netlists, and CI never noticed because ``make check`` draws the layout
first. Those targets (typ, corners, trim, mc, timewalk, dispersion, plots and crossings) now draw the layout too. In
a fresh clone, on commit 929b6e0 with that Makefile, ``make typ`` then ran through in 1 min 56 s beside a CI run.

Threshold against a step on VSSA
--------------------------------
The CSA's input device has its source on VSSA, so IN follows a step on VSSA, and VCSA and VSF follow IN through the
charge on Cf, while VTH is held against the bench's ground. VSF rises with the step, keeps rising for about 40 ns
and is back within 0.2 mV after 1 us. The ground bench (commit 0f71060, extracted core), run with the filter's
netlist cut to 0.5 um of poly and a 1 um MIM, gave 18.9, 19.7 and 18.7 mV of excursion toward the threshold for a
20 mV step at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c, against margins of 42.8, 38.3 and 50.5 mV. A 40 mV step
fired the pixel at ss_1v62_0c. With the sensor on the bench's ground instead of VSSA a 10 mV step pushes 1.02 fC
through Cf and fires every corner, so the sensor's return on VSSA is a rule in the datasheet.

The fix is an RC from VTH to VSSA in the pixel (cell vth_filter), ahead of the threshold follower. The time constant
was set on the same bench at three values, with 140 kOhm of poly and the MIM changed in the built netlist. At about
75 ns (0.53 pF) the worst 20 mV step left 9.1 mV at tt_1v80_27c and 8.8 mV at ss_1v62_0c, at about 105 ns (0.75 pF)
7.7 and 7.6 mV, and at about 150 ns (1.1 pF) 6.4 and 6.6 mV, where the rebound after a falling step is as large as
the rise after a rising one. The last was kept. It takes out about two thirds of the excursion, not the three
quarters estimated for a 70 ns filter, because VSF is still rising when the filtered VTH is already falling back.
With it, the same bench with steps of 40 mV on VSSA and 60 mV on VDDA, run by hand, left 12.5 and 5.6 mV at
ss_1v62_0c and no false hit, and without it the 40 mV step gave 38.0 mV and one false hit there. The noise bench
gives 161.6 e at tt_1v80_27c with the filter and 161.5 e without it.

High-sheet poly makes no noise in ngspice
-----------------------------------------
The first choice for the filter's 140 kOhm was res_high_po_0p35 (about 125 um long). The kit writes the high-sheet
poly resistors with a resistance that depends on their own voltage, which ngspice turns into a behavioural source,
and a .noise run of that resistor into 0.5 pF listed no noise from it at all. The same run with res_generic_po gave
its kT/C of 91 uV. The filter uses res_generic_po, W = 0.33 um and L = 800 um, and the noise bench lists it as a
contributor (0.051 mV rms at the discriminator input at tt_1v80_27c).

Ground bench figures from a lost vector
---------------------------------------
The first draft of the ground bench set its step times as vectors before the transient, which ngspice keeps in the
plot that was current then, so the transient's own plot could not see them. Every expression that used them failed,
and the sensor-on-ground figures were printed as the indices of an unfilled vector. The bench now keeps its
constants in the const plot and reads them back after each transient, and signoff fails a run on any ngspice error
line, which is how this one showed.

Runt HIT near threshold
-----------------------
With VTH calibrated for 0.6 fC at code 16, hits within about 0.06 fC of the threshold gave HIT pulses that stopped
partway: 0.26 to 1.66 V peaks for 0.56 to 0.62 fC at tt_1v80_27c, full swing only from about 0.64 fC. The SAR's
synchroniser absorbs such a pulse, but a ToT counter or a TDC will not. The runt bench (``benches/runt.sp``, 31 hits
from 0.50 to 0.80 fC in 0.01 fC steps on the pixel without its logic, in its first form with the hits 0.8 us
apart, commit 047f16d) gave a lowest peak of 0.18, 0.23 and 0.21 V at tt, ss and ff among the pulses that pass 10%
of VDDD, and at every corner some of those pulses never reached half VDDD.

Near threshold X moves slowly. In a copy of the runt deck that saved X, its lowest point fell by only 10 to 15 mV
for each 0.01 fC step around the threshold at tt, and the output inverter's gain alone did not turn that into a full
swing. Feeding HIT back into the first stage was ruled out, since the DC sweeps would then read the release point
and the test pulse the set point (design review, third round).

Our first attempt put a six-transistor Schmitt trigger on VDDD straight on X (LVT PMOS of 3 um by 0.35 um, NMOS of
0.42 um by 2 um, feedback devices of 0.42 um). The runts stayed, with a lowest peak of 0.25 V and no pulse wider
than zero at half VDDD at tt and ff, and the 0.6 fC pulse needed 0.95 LSB more than the DC threshold at tt. Its four
input gates doubled the load on X, and X came to rest at the Schmitt's falling trip (1.28 V at tt) while the output
edge coupled back into X through the gate-drain capacitance.

X now drives only the old output inverter (M9 and M10), which is a level shift to a rail-to-rail node Z with its
trip close to VDDA. Z crosses the trips of a Schmitt trigger (M11 to M16, minimum devices on VDDD) by a wide margin,
and an output inverter (M17, M18) drives HIT. The runt bench on commit 7cb6251 then gives these figures.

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

The level shift's size sets the test pulse against the DC threshold, because X has to fall to its trip. With M9 at
1 um and M10 at 6 um long, the 0.6 fC pulse needed 0.97 LSB more than the DC threshold at tt, 0.27 LSB with M10 at
4 um, and 0.44 LSB with M9 at 1.5 um and M10 at 1 um, against 0.11 LSB as drawn. The extra stages add about 1.5 ns
to the HIT edge after a 2 fC hit (32.8 ns at tt on the pixel bench).

The sweep's hits are 2.5 us apart. At 0.8 us the VSF baseline sank by 6 mV over the 31 hits, because the
Krummenacher network recovers over several microseconds, and the threshold moved by about 0.1 fC. At 2.5 us the
sweep still starts from a baseline somewhat lower than a lone hit would see, so the first hit that fires lies at
0.62 to 0.64 fC rather than at 0.60 fC.

Sag at VSF after a large hit
----------------------------
During the time over threshold of a large hit, the Krummenacher pair's right branch is off while M8 keeps drawing
Ik/2 from K. K therefore droops by about Q/C_K, M4 then sinks that much less from IN, and VCSA sags until the pair
has handed the charge back to K. The sag is about 2Q/(tau gm) at the pair and decays with tau = C_K/gm4, so its
height goes as 1/tau. The recovery bench (``benches/recovery.sp``, the pixel without its logic on the extracted
core) puts a 10 fC hit at 0.5 us and a 0.8 fC hit 2 us later, and prints the sag of VSF below its baseline 1, 2 and
5 us after the first hit, the droop of K and whether the second hit fires. On commit fdc120a it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - sag at 1, 2 and 5 us (mV)
     - K droop (mV)
     - 0.8 fC fires
   * - tt_1v80_27c
     - 13.8, 10.9, 6.4
     - 7.7
     - 1
   * - ss_1v62_0c
     - 5.1, 10.7, 6.7
     - 7.3
     - 1
   * - ff_1v98_70c
     - 16.8, 11.6, 6.4
     - 8.7
     - 1

The 0.8 fC hit still fired, but a 0.7 fC hit at the same time did not fire at any corner (a one-off copy of the
deck with the second charge changed). We aim for 6 mV (0.1 fC) at 2 us, so tau must roughly double. Start-up over
tau is about V_K gm4/ID4, which rules out a larger tau alone, because K charges at about 10 nA from zero.

We first tried three sizings on copies of the recovery and start-up decks of fdc120a, with only C_K and M4 changed
in the extracted netlist:

1. C_K as a 36 um MIM square (about 2.6 pF), M4 as drawn (0.42 by 8 um): 6.00, 5.79 and 6.54 mV at 2 us (tt, ss,
   ff) and a start-up of 134, 166 and 106 us.
2. M4 at 0.45 by 20 um, which lowers gm4 a little in moderate inversion: 7.26, 7.06 and 7.92 mV with a 30 um C_K,
   and 5.41, 5.24 and 5.95 mV with 36 um. The longer M4 alone takes about a tenth off the sag.
3. M4 at 0.45 by 20 um and C_K of 1600 um2 (about 3.2 pF): 4.53, 4.38 and 4.99 mV, but a start-up of 174 and
   142 us at tt and ff, and at ss_1v62_0c VCSA had not settled after the bench's 200 us.

The third sizing is kept, with K pre-charged at power-up. M11, a twin of M4, carries the 20 nA of a tail twin (M9)
under a diode-connected follower replica (M10). The follower M12, a quarter of M10's width, then lifts K from VDDA to
about its resting level within a few microseconds, while VCSA is still far from its own. A timer turns the
pre-charge off. M13, another tail twin, charges C2 (0.3 pF) until KP turns on M14 (about 10 us), and M14 holds KG at
VSSA, so M12's gate sits about 0.6 V below its source for as long as the supply stays up. After start-up the circuit draws the
20 nA of M9 through M14 and adds nothing at K. In the noise bench the six new transistors give at most 5.2 uV rms
at the pair (M13, through its coupling to VBK), against 1.4 to 2.1 mV in all. C_K is drawn 120 um long and 13.4 um
high, so that it fills the capacitor row under the transistors. As a 40 um square it had taken the core from
8398.5 to 14461 um2, and now the core covers 9664.6 um2.

On the drawn core (commit ca58b1f) the recovery bench gives a sag of 4.49, 4.36 and 4.95 mV at 2 us and a K droop of
2.9, 2.8 and 3.3 mV at tt, ss and ff, and the 0.8 fC hit fires at every corner, as does a 0.7 fC hit in the one-off
copy. The start-up bench settles in 30.9, 31.4 and 34.3 us instead of 64.0, 79.5 and 50.8 us, and at ss_1v62_0c
five mismatch samples settle in 11.6 to 45.9 us. With a 30 us supply ramp instead of 1 us (a one-off copy of the
start-up deck at ss_1v62_0c) it settles in 73.1 us, against 99.7 us before the change. The timer is not reset by a
short dip of the supply, because KP keeps its charge on C2. A pixel that comes back from such a dip starts without
the pre-charge, as in the third sizing above. We have not simulated a dip.

At the four crossings (the Crossings document, section Results) the sag at 2 us is 4.02 to 5.33 mV, the highest
with slow transistors and low passives, the 0.8 fC hit fires, and start-up takes 26.8 to 36.2 us. The trial timing
bench's recovery after INJ falls is 657, 785 and 583 ns at tt, ss and ff (commit ca58b1f), against 664, 801 and
586 ns with the old extracted core swapped into the same decks.

A code flop flipped by itself in the trim transient
---------------------------------------------------
``make trim`` at ff_1v98_70c (commit fdc120a, two seeds) gave codes 18 and 11 against DC best codes of 19 and 15.
In the second seed, 12.4 ns after a gated clock edge, the code register's bit 4 (a dfstp_1) rose from 0 to 1.98 V
with its D, clock, reset and both supplies steady, and the search ran on from code 28. The SAR transient ran under
Gear integration at trtol=2 with a 5 ns step bound, and a step there carried a latch node past its trip point. The
same window at trtol=1 held every flop, at about 1.4 times the run time, and a 1 ns step bound at trtol=2 did not.

The SAR transient now runs at trtol=1, and the trim command stops with an error when any CODE pin crosses
mid-supply more than 2 ns away from a decision edge (the end of a trial, taken from the INJ pulses), as it already
did for an INJ pulse off the RTL's trial timing. With the divided clock below and the merged pixel (the trim bench
with two seeds a corner, ``signoff sim signoff/leopix.toml trim --corner C --samples 2`` on commit d17e97f), both
seeds at ss_1v62_0c and both at ff_1v98_70c ran through with no stray code edge and no INJ pulse more than 0.04 ns
off. At ss_1v62_0c they ended at codes 10 and 13, each its DC best code, and at ff_1v98_70c at codes 15 and 17
against best codes of 16 and 18. Their SAR transients took 1240 to 1335 s each, four side by side beside other runs.

Divided SAR clock and the transient's run time
----------------------------------------------
The search now steps once every four CLK cycles on a second gated clock, so most of the trim logic's flops see a
quarter of the edges during a search. We expected that to shorten the SAR transient, in which about 80% of a seed's
time goes. It did not. On a 0.6 us window of a seed-1 deck at tt_1v80_27c (trtol=1, the same draw, both runs side
by side on a loaded machine) the logic as it was took 2,010 time points, 14,210 Newton iterations and 99 s, and the
divided logic 2,053 points, 14,273 iterations and 108 s. A variant with the synchronisers also on the step clock,
so that only a two-flop divider saw every edge, took 2,163 points and 103 s, and would have needed trials of 1.3 us
instead of 1.1 us because its flag then passes the synchroniser at the slower rate. The same window with the clock
gated off for the whole run (no search) took 1,116 points and 49 s. So the cost follows whether a gated clock
toggles at all, not how many flops it drives: each gated edge is a sharp transition that ngspice resolves in the
same few dozen steps, however large its load. A raised current tolerance (abstol=1e-10) changed the iterations by
1%.

We kept the divided clock, because it cuts the logic's switching during a search and changes nothing at the pins,
but the trim seed's run time is on the pending list again.

Trial timing bench lost its threshold at ff_1v98_70c
----------------------------------------------------
With INJ 200 ns wide, the trial timing bench stopped at ff_1v98_70c because the measured run at the calibrated VTH
never fired. Its VTH bisection ran with a 300 ns INJ pulse and a 1 ns time step, and eleven halvings leave VTH
within 0.15 mV of the threshold, where HIT comes late and a change of pulse width or time step decides whether it
comes at all. The bisection now uses the trial's own 200 ns pulse and the 0.5 ns step of the measured runs, and the
bench gives HIT 89, 93 and 91 ns after INJ at threshold at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c (commit 6516fad).

Model HIT edge early against the transistors
--------------------------------------------
The model bench compares HIT's edge after hits of 1.5, 2 and 8 fC in one transient on the extracted pixel and one
on the model, with VTH 40 mV above the DC flip at code 16. The aim is 1 ns at every corner. Before the repaired
discriminator, the model's edge came 3 to 4 ns early (time walk on the model against the tot bench). Three
versions of the model were run through the whole bench (model bench, extracted core):

- The level shift, Schmitt trigger and output inverter after X, with their trips from a VTH ramp and their time
  constants from the 5 fC hit (commit a322ae1): 3.69 ns at tt_1v80_27c, the model early at every charge.
- VTHF rising with VSF, which the transistors show as 2.9 mV at 1.5 fC and 7.5 mV at 8 fC 35 ns after the hit. The
  pair's tail drags VTHF and its follower restores it, a high pass of 7.3% and 19.2 ns in the block AC run
  (commit cfbf308): 3.28, 2.60 and 4.33 ns at tt_1v80_27c, ss_1v62_0c and ff_1v98_70c.
- The first stage's pole together with the pull of X through the second stage's gates, fitted on the first
  stage's AC response with the second stage at its middle (4.10 ns and 1.6% of X at tt_1v80_27c, where the corner
  frequency alone had given 3.54 ns) (commit ce3b49b): 2.48, 2.40 and 3.13 ns. This version was kept.

Four more changes were run by hand on the model at tt_1v80_27c with the transistors' edges of the same bench, and
none was kept. A softer approach of X to its rail, as the DC sweep of X shows it, made the model 1.2 to 2.2 ns
earlier. A first stage of two diode-loaded sides, whose losing side settles slowly, came 0.5 to 1.0 ns late with the
pair's swing set to twice the diode current, but the DC sweep of OUTA and OUTB shows no starved diode within 67 mV
of overdrive, and a fit on the 5 fC hit ran to the linear limit. Feeding VCSA back by a share of the charge not
yet on Cf moved the 8 fC edge far more than the 2 fC one (0.1 of it gave 1.6 ns early at 2 fC and 2.3 ns late at 8
fC). A limit on how fast the rise can gather speed helped at 8 fC alone (from 2.6 to 1.9 ns early at 4e7 V/s).

Driven by the transistors' own VSF and VTHF of the same bench, a numpy copy of the model's two discriminator stages
with the tt_1v80_27c card takes X past the level shift's trip within 0.4 ns of the transistors at the three charges. What is left comes from the CSA. At 2 fC IN drops by 12 mV and at 8 fC by 50 mV, so the
input device loses more than the 0.5 uA of the cascode and VCSA dips by 0.6 and 3.0 mV through Cf before it rises.
The model's rise, fitted below 10 MHz, starts at once and reaches the threshold 1.3 and 1.8 ns early. The aim stays
open in the pending list. An input node with its own capacitance and the cascode's current limits is the next step.

DC sweeps across the Schmitt trigger
------------------------------------
The model bench first read the Schmitt trigger's trips from DC sweeps of VTH up and down in 10 uV steps. HIT flipped
11 times in the sweep up at tt_1v80_27c and its down sweep took 83 s: inside the hysteresis ngspice fell back to
gmin stepping at most points and landed on either state. The trips now come from one transient in which VTH ramps
6 mV up and back in 10 us, slowly against the discriminator's poles and the VTH filter (12 s at tt_1v80_27c). The
hysteresis is 0.5 mV at the pair there (0.14 LSB), and the DC sweeps of the other benches read a point inside it.

The model had the same trouble. With the Schmitt trigger's hysteresis in every analysis, the logic bench's fine DC
sweep of 1,664 model pixels stepped gmin at nearly every point and had not finished after 6 minutes. In an operating
point and a DC sweep the model's Schmitt trigger now trips at its falling point alone, where its DC threshold is
defined, and keeps the hysteresis in a transient: a model pixel's DC sweep up and down then flips at one VTH, and a
VTH ramp in a transient flips 0.45 mV apart at tt_1v80_27c.

Spread bench stalled on the pull of X
-------------------------------------
With the pull of X on the first stage written as ddt(x) in the first stage's equation, the spread bench's first
trim deck at ss_1v62_0c stopped at 456 ns with "Timestep too small" on a firing pixel's first-stage node, while
the same deck ran with the pull at half its fitted size or with Gear integration (50 s). X's rate now comes from the
second stage's own equation, the same in exact arithmetic, and the deck runs under the trapezoidal rule in 38 s.

Hand-run decks without signoff's ngspice settings
-------------------------------------------------
A copy of the model bench's transistor deck run by hand put HIT 0.5 to 1.0 ns earlier than the bench did. Signoff
runs ngspice with its own .spiceinit (ngbehavior=hsa among others), which changes the result.
Hand-run checks of a bench's figures now copy that file beside the deck. OpenVAF also rejects ``release`` as an
identifier, like ``slew``.

Column bias master slowed the pixel's start-up
----------------------------------------------
The first master had PMOS outputs of W = 2 um and L = 8 um. At 1 uA they needed a VSG of 1.35 V and 0.30 V of
saturation voltage at tt_1v80_27c, which left M2's drain at 0.45 V against M1's 0.68 V and little room at
ss_1v62_0c (an operating point of the start-up deck run by hand with signoff's settings). Outputs of W = 8 um in
two fingers and L = 8 um brought the gate to 0.61 V, but their 17 gates and the 1 pF filter put about 7 pF on the
shared gate, which M2's 1 uA must pull down from VDDA at power-up. The start-up bench at tt_1v80_27c then settled
in 36.0 us, against 30.9 us with the bench's reference straight into the pixel (commit 7e15dab). Outputs of
W = L = 4 um keep the gate at 0.62 V with a quarter of the gate area, and the same bench settles in 33.1 us, well
within the 100 us row. Leaving out the filter would save another 1.2 us (by hand, not kept).

Bias master drew other mismatch in the trim search's two decks
---------------------------------------------------------------
With the master placed after the pixel in the drive, the trim command's whole pixel drew the master's mismatch after
the logic's transistors, and its pixel without logic drew it right after the analog blocks. A hand-run operating point
of both decks at tt_1v80_27c with mismatch seed 3 put VSF 2.80 mV apart (0.40365 against 0.40645 V), where the
command stops above 0.1 mV. The trim command now moves the master into the whole pixel just ahead of the logic, and
the same two decks agree within 1 nV.

Ring oscillator power with standard-sized inverters
---------------------------------------------------
The first gro had 0.84/0.15 PMOS and 0.64/0.15 NMOS inverters and 1/0.5 starving NMOS. In a plain deck at
tt_1v80_27c with RING clocking a toggling dfrtp_1 it drew 105 uW at 1.34 ns (VCTRL 0.9 V), which left too little of
the PLL's 200 uW for the divider and the pump, and its period fell from 2.3 to 0.94 ns between 0.8 and 1.0 V. With
minimum inverters (0.42/0.15) and 0.6/1 starving devices the same deck gives 1.5625 ns near VCTRL = 0.97 V at about
74 uW, and the pll bench gives 128.9 uW for the whole PLL at lock.

Charge-pump PMOS in two fingers
-------------------------------
The pump's PMOS mirror, first drawn 6 um wide in two fingers at L = 1 um, stopped ngspice at parameter checking
("Vsat at current temperature is not positive", model bin 13 of pfet_01v8) before the first time point. One 6 um
finger at the same length uses a bin without the fault, and the pump now has it.

Run time of the tdc bench
-------------------------
One hit of the tdc bench (col_pll with the column's VCTRL load, one pixel's ring, filter and pixel_tdc, the Gray
counter and the discriminator, about 2,300 transistors) is a 36 ns transient from the locked PLL. It takes about
47 s of one core at tt_1v80_27c with KLU and signoff's ngspice settings (5.5 s of it loading the netlist), and about
2.5 minutes without them. The transient is paced by the ring's edges at about 49 ps a step, with some six Newton
iterations a step, and device evaluation takes four fifths of it; KLU halved the time, and device bypass changed
nothing. The bench needs one free-running cycle, a grid of 16 hits and seven halvings on each of the 16 code edges,
about 130 transients or 100 minutes, against the few minutes a bench may add to CI. It has its own configuration
(``make tdc``) and was not run in full (pending, tdc_bench).

DVALID four cycles short in the foot's first transistor run
-----------------------------------------------------------
The first foot bench at tt_1v80_27c, with ngspice's default trapezoidal integration and truncation tolerance and a
0.5 ns step bound, gave DVALID high for 23 cycles instead of 27, although SOUT carried all 27 bits in order. A rerun
that saved the readout's bit counter showed it going from 8 to 3. Its bit 2 flop kept 0 over the clock edge with
its D at 1 for the whole cycle before, while ngspice crossed that edge in steps of about 0.3 ns. This is the slip
that the trim search met, a numerical one and not the design's. The readout bench, rerun on the same tree, checks
DVALID's length on every word at gate level and found no failure, and other windows and step bounds counted 27 on
transistors too. The foot bench now runs under Gear at trtol=1, as the trim
search does, with a 5 ns step bound, and counts 27. That triples its run time to about 17 minutes of one core.
Its rows on DVALID's cycles and the word are what catch such a slip.

Logic supply power overstated by the default integration
--------------------------------------------------------
The first column-pixel power run printed 41.2 uW for the Gray counter and its 150 fF lines, and the foot bench 81.0 uW
idle and 18.9 pJ a readout. Under ngspice's default trapezoidal integration at trtol=7 the supply charge of the
logic's edges comes out too large. On the counter alone, fixed 10 ps steps give 31.6 uW, Gear at trtol=1 the same,
trapezoidal at trtol=1 32.4 uW and the default 40.5 uW. The foot bench now runs under Gear at trtol=1 (76.0 uW and
16.0 pJ). Trapezoidal at trtol=1 was no faster there (14 minutes by hand, 78.0 uW and 16.3 pJ). The power bench keeps
the default, which puts its row 0.35 uW high (29.47 against 29.12 uW), on the safe side of the row's maximum and in
about half the run time.

tdc bench one code edge short
-----------------------------
The first whole tdc run (``make tdc`` on commit 1999e21) found 15 code edges against the row's 16. Its last grid hit
came 0.15 ns before the CLK edge, too late for the hit flop to reach the decision flop, so that hit waited for the
next edge and its code was read from a ring that was still running. It read 1, as the decided hit before it did, and
the step at the end of the cycle went unseen. A second try bisected between the last two grid hits for the wrap, but
took the last hit's code as a decided one and stopped with no step in its bracket. The bench now reads RUN with every
code: a hit whose ring still runs at the read is one that waits for the next edge. The grid must end with exactly
one such hit, the code steps are bisected between decided hits, and the wrap is bisected on whether the hit is
decided. The rerun (``make tdc`` on commit 2d414e3) found the 15 code edges, a step from code 1 to code 0 in the
last 0.38 ns before the wrap, and the wrap itself: 17 edges.

Run time of the column bench
----------------------------
The column bench (three whole pixels, the analog blocks and rings of 13 more, col_foot and 299 bus drivers on
transistors, the 13 pixels' logic in d_cosim) takes about 53 minutes of one core for one operating point and
1.15 us of transient at tt_1v80_27c, and 12.5 GB of memory. The operating point fails dynamic gmin stepping and
converges with true gmin stepping, and d_cosim makes ngspice lower trtol to 1 for the whole run. That is far beyond
the few minutes a bench may add to CI, so the bench has its own configuration (``make column``) and its result is
recorded in the verification document.

Model pixels stopped at ss_1v62_0c after the bias master came in
----------------------------------------------------------------
The first CI run with the column (commit fbffdd0) stopped the spread bench at ss_1v62_0c: the second batch of 40
model pixels ended its trim transient at 8.37 us with "timestep too small" on the first-stage node of one model pixel.
The pixels' cards now come from transistor runs fed through the column's bias master, which moved their
parameters a little, and one card's stiff first stage no longer passed under the trapezoidal rule. The same deck
under Gear ran to its end in 64 s. Every trim deck of model pixels (spread and logic benches) now runs under Gear.
The same CI run failed the drawn core's noise bench, because the bench's drive instantiates the bias master and the
core's configuration did not bring its netlist; the noise deck now includes it.
The CI run of that commit (6954dbf) then met every row, but with the planted fault that leaves INJ high after
CFG_LOAD the logic bench's transient stopped in the same way under Gear, on the first stage of another model pixel at
6.8 us, so the fault could not be judged. Rerun by hand, that faulted deck ran through under the trapezoidal rule
and stopped again under Gear with maxord=2. The model's first stage is stiff enough that either rule stops on some
card. This is open: the model's first stage needs a form, or the trim decks an integration setting, that carries
every card through.

HIT held high with VDDD above VDDA
----------------------------------
The operating conditions let VDDA and VDDD each sit anywhere from 1.62 to 1.98 V, but every corner and crossing tied
VDDD to VDDA. The supply_split bench (``benches/supply_split.sp``, the pixel without its logic, extracted core)
sets VTH for 0.6 fC at code 16 with both supplies at 1.8 V, as the tester does once per chip, and then runs hits of
2 and 8 fC with VDDA at 1.62 V and VDDD at 1.98 V. On commit 69eb62c at ff_1v98_70c HIT was already high at the
operating point and never fell, so neither hit gave a pulse and the time over threshold at 8 fC ran past the end of
the 3.5 us run.

The inverter after X (M9, an LVT PMOS of 3 by 0.35 um, against M10, an NMOS of 0.42 by 2 um) sat on VDDD. X idles
near VDDA, so with VDDD 0.36 V higher M9 was partly on at idle against the weak M10, and Z rested between the
Schmitt trigger's two trips, where the trigger holds either state. With VTH set again at the split supplies the
pixel worked, but Z idled at 0.770 V against the trigger's release at 0.853 V.

M9 and M10 now sit on VDDA and VSSA, with X, so Z idles at VSSA and the inverter trips at the same distance below
VDDA as before, whatever VDDD is. The Schmitt trigger on VDDD takes Z across to the digital supply. Its trips, 0.4
and 0.65 of VDDD, lie inside Z's swing for any pair of supplies in range. With VDDA at 1.62 V, Z's high level puts
0.36 V on the stacked PMOS gates, which leaves them off. At equal supplies the circuit is the one it was.

After the change (``signoff sim signoff/leopix.toml supply_split --corner C`` on commit 4e2d53f, extracted core)
both hits give one pulse each at every corner, with the supplies split both ways. VTH set at the split supplies lands within one step
of the bisection of VTH set at 1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner, VDDA and VDDD (V)
     - pulses, of 2
     - ToT at 8 fC (us)
     - Z at idle (V)
     - Schmitt release (V)
   * - tt_1v80_27c, 1.62 and 1.98
     - 2
     - 0.670
     - 0.001
     - 0.742
   * - ss_1v62_0c, 1.62 and 1.98
     - 2
     - 0.753
     - 0.000
     - 0.683
   * - ff_1v98_70c, 1.62 and 1.98
     - 2
     - 0.621
     - 0.030
     - 0.815
   * - tt_1v80_27c, 1.98 and 1.62
     - 2
     - 0.649
     - 0.001
     - 0.556
   * - ss_1v62_0c, 1.98 and 1.62
     - 2
     - 0.699
     - 0.000
     - 0.525
   * - ff_1v98_70c, 1.98 and 1.62
     - 2
     - 0.605
     - 0.030
     - 0.613

The runs with VDDA above VDDD came from a copy of the deck with the two levels swapped. Fast NMOS with slow PMOS
at 70 C, and the reverse, are not corners of the specification. A copy of the configuration with those two process
corners at 70 C, low passives and the supplies split as in the bench gave two pulses each, with Z at idle at 0.074 V
and 0.000 V. At ff_1v98_70c, 30 mismatch samples (``--samples 30``, each with VTH set at 1.8 V on its own pixel) all
gave two pulses, with ToT at 8 fC from 0.569 to 0.693 us and Z at idle at 0.037 V at most. These runs are on the
netlists of commit 4e2d53f.
