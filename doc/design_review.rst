Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan and
worked each case by hand. Rows 9 and 10 came in later from a reading of the plan. Rows 11 to 15 are the cases of
a second review, held by hand on the repairs of the first whole pixel, and rows 16 to 21 are those repairs. Rows 25
and 26 come from a third review of the model, the spread and logic benches, the reset test and the flow, by a
reviewer who read them with the specification and the plan and ran short simulations of the rows' benches, Icarus
runs of the RTL and a numpy emulation of the search. Rows 27 to 32 are the repairs after the drawn core: cases that
no row named, found on the first drawn-core pixel, the model that follows the repaired discriminator, and the trim
transient and its run time. Rows 33 to 37 come from a fourth review, of the plan of the 16-pixel column, by a
reviewer who worked by reading, with the kit's typical standard-cell Liberty for flop energy and area. Every fix below is in the circuit, the logic or the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A standard-threshold PMOS needs about 0.84 V of VSG at 10 nA (0.91 V at ss_1v62_0c), so a Krummenacher tail
       above VREF = 0.9 V would run out of supply at 1.62 V. VCSA would be dragged down, the threshold would move to
       about 2.3 fC and the time over threshold at 8 fC would grow to tens of microseconds. The discriminator pair
       on VSF has the same problem.
     - high
     - Both pairs are pfet_01v8_lvt in their own n-well tied to the tail. The Krummenacher pair needs 0.35 V of
       VSG at 10 nA, which leaves about 0.25 V across its tail at ss_1v62_0c.
     - startup bench (prints ``tail_headroom_v``), rows function, tot_8fc and startup at ss_1v62_0c
   * - 2
     - At ff_1v98_70c the low cap corner shrinks a 9 fF MIM to about 7.3 fF, and a 2 fC hit switches the
       Krummenacher pair fully, so the charge gain reached 91 to 102 mV/fC.
     - high
     - Cf is one MIM square of 2.2 um (11.0 fF). The later model must use the current-limited discharge
       (Ik/2) tanh(dV/2nUT).
     - row charge_gain at every corner; the model row comes with the model
   * - 3
     - A first stage whose outputs idle at a rail needs several millivolts of extra overdrive to flip on a pulse
       that stays near its peak for only tens of nanoseconds, so the SAR code would land several LSB above the
       best code of a DC sweep.
     - high
     - The first stage has diode loads with parallel sinks small enough that the idle side never starves (gain
       near 1.3), and the DAC steers its units between the two first-stage outputs so the diodes carry the same
       current at every code. The offset was 1.8 LSB on the first whole pixel, and the repairs of row 11 took it
       under half an LSB at tt (see the design failures).
     - trim bench (``pulse_minus_dc_lsb``), row trim_search
   * - 4
     - A DC analysis cannot set a code held in flip-flops, and writing each of 32 codes in a transient with a VTH
       search costs several times the search itself.
     - medium
     - While CFG_LOAD is high the DAC follows CFG_CODE through a multiplexer. A DC sweep through the whole pixel
       still took about 10 s a point (every point needed gmin stepping), so the trim command sweeps the seed's
       analog blocks with the logic's instance left out, after checking on the operating point that they drew the
       same mismatch as in the whole pixel.
     - trim bench (prints ``seconds``)
   * - 5
     - One injection per SAR bit lets noise set the last bits.
     - medium
     - With TRIM_VOTES high every bit is a majority of eight injections. The transistor benches are noiseless and
       use one.
     - the trim logic's own unit test; the spread row comes with the model
   * - 6
     - The Krummenacher sink must equal Ik/2, or the pair balances off VREF. Separate mirrors give 5 to 8% and a
       baseline shift of several millivolts.
     - medium
     - The sink is mirrored from a twin of the tail transistor (same VBK, same size) through two diode units
       against one sink unit.
     - rows baseline_shift and threshold_spread; make mc comes with the mismatch work
   * - 7
     - VTH reaches the pair through the replica follower, so a VTH written as a charge offset puts the threshold
       near 0.47 fC rather than 0.6 fC.
     - medium
     - Every bench bisects VTH until a 0.6 fC hit at code 16 just fires (benches/calibrate.spice), as a tester
       sets the global threshold.
     - benches pixel, tot and ripple print ``vth_v``
   * - 8
     - The power budget counted the DAC at half its current and left out the clock gate.
     - low
     - All DAC units always draw, and the power bench runs the whole pixel with the clock running.
     - row power
   * - 9
     - If every mismatch sample recalibrates VTH, the pixel's own offset is calibrated away, the right code is
       always 15 or 16, and a search that always returns 16 passes.
     - high
     - The trim command calibrates VTH on the pixel without mismatch and holds that value for the seeded run. The
       spread model will do the same.
     - trim bench (``vth_cal_v`` equal across seeds, ``best_code`` varies)
   * - 10
     - A pixel whose HIT is already high at code 16 makes no rising edge on injection, so a search that only
       watches the edge keeps every bit and ends at code 31.
     - high
     - The logic samples the synchronised HIT level just before each injection and counts that injection as fired
       when HIT is already high.
     - the trim logic's unit test (a pixel already firing at code 16); the logic bench comes later
   * - 11
     - Raising the first stage's voltage gain by weakening its diodes moves its pole from 6 to 9 ns out to 50 to
       70 ns, because the second stage is driven by k gm1 per millivolt whatever the diodes' gm. The 0.6 fC pulse
       would then need 8 to 11 LSB more than the DC threshold.
     - high
     - The diode gain was left alone. Shorter diodes and mirrors put the first-stage pole near 4 ns, and an output
       inverter that trips close to where X idles shortens the swing that the pulse must drive.
     - the discriminator bench (``pulse_minus_dc_lsb`` and ``first_stage_pole_ns`` at every corner); the trim
       bench's ``pulse_minus_dc_lsb`` at tt
   * - 12
     - A step bound fine enough for a flip-flop's hand-over, applied to the whole SAR transient, multiplies its
       time points 5 to 15 times and takes a trim seed to 40 to 110 minutes.
     - medium
     - The bound was used once, on the failing window of seed 3, as evidence. See the design failures for what it
       showed and what the trim command does instead.
     - the seed-3 window runs; the five trim seeds and their ``seconds``
   * - 13
     - A filter capacitor on VBK starts at VSG = 0 and is charged by about 42 nA, so each pF adds about 24 us to a
       start-up already near 75 us at ss_1v62_0c by hand.
     - medium
     - No filter was put on VBK. The noise came through VBP, which now has about 1 pF to VDDA, charged by the
       0.5 uA VBP pull-down. Start-up at ss_1v62_0c is 77.1 us with it.
     - row startup at every corner
   * - 14
     - The 32 DC sweeps of a trim seed on the whole pixel with its logic would cost about 20 s a point.
     - medium
     - Already handled: the trim command sweeps the analog blocks without the logic, after checking on three
       operating-point voltages that they draw the same mismatch.
     - the trim bench's ``seconds`` per seed
   * - 15
     - Calibrating VTH inside each seed absorbs the seed's offset, so every seed lands at code 15 or 16.
     - medium
     - Already handled as row 9.
     - the trim bench's ``best_code`` per seed
   * - 16
     - On transistors the SAR's phase counter skipped counts, so injections ran long and three of five seeds never
       finished.
     - high
     - The cause was numerical: ngspice crossed a gated-clock edge in steps longer than a flop's hand-over. The
       SAR transient runs with trtol=1, and the trim command now checks that every INJ pulse sits on the RTL's
       trial timing to 2 ns, so a skip stops the run instead of giving a code.
     - the trim bench (``injection_error_ns``, ``clock_slew_ns``, ``code_error_lsb`` on five seeds)
   * - 17
     - The 0.6 fC test pulse needed 1.8 LSB more than the DC threshold at code 16.
     - high
     - Shorter first-stage diodes and mirrors and an output inverter tripping near the idle level of X, as row 11.
     - the discriminator bench at every corner; the trim bench's ``pulse_minus_dc_lsb`` at tt
   * - 18
     - A third of the noise power at ff_1v98_70c came from the bias cell through VBP, and the ENC was 188 e.
     - medium
     - About 1 pF from VBP to VDDA in the bias cell. The noise bench prints its five largest contributors.
     - row enc at every corner (noise bench and its ``post.log``)
   * - 19
     - ``make typ`` took 5.7 minutes and a trim seed 32 minutes, because every transient of the whole pixel
       recomputed a gmin-stepped operating point with the default solver.
     - medium
     - KLU for the benches with logic, one bisection window of seven short transients, the logic left out of the
       tot, leakage, start-up and noise decks, and trials sized by the trial timing bench.
     - the run time of ``make typ`` and of the CI run in the README; the trim bench's ``seconds``
   * - 20
     - The noise bench at ff_1v98_70c took its operating point from ngspice's transient fallback, and .noise ran on
       a point that nothing checked.
     - high
     - The noise bench runs the pixel without its logic, which converges directly, and stops unless VCSA, VSF, IN
       and the input device's current agree with its own transient.
     - the noise bench at every corner
   * - 21
     - Start-up at ss_1v62_0c stopped at the first time point.
     - high
     - The kit's ss nfet_01v8 model has no solution near zero bias at W = 0.42 um and L = 20 um. The four such
       devices are now 0.45 um wide.
     - row startup at every corner
   * - 22
     - With the drawn core, the noise bench's operating point at ss_1v62_0c and the stability bench's .ac
       operating points at tt_1v80_27c and ff_1v98_70c still came through gmin stepping.
     - medium
     - Both benches take the guess for IN and the Krummenacher node K from a settled run of the same deck. The
       noise report fails on any stepping note for the .noise operating point.
     - the noise bench's report at every corner; the stability bench's log
   * - 23
     - The untrimmed threshold spread on the drawn core is 13.6 mV (0.214 fC), well above the 8 mV budget, so
       plus and minus 4.8 sigma take 120% of the trim range.
     - medium
     - None kept. Larger or slower discriminator mirrors cost 0.4 to 0.8 LSB of pulse response, and a larger LSB
       raises the spread with it and takes rounding after trim towards the 0.03 fC limit (design failures).
     - ``make mc SEEDS=20``; pending row ``trim_range_share``
   * - 24
     - With the extracted core, ``make typ`` took 2 min 22 s and a trim seed 20 to 26 minutes.
     - low
     - ``tran 2n`` in the VTH bisection and the pixel run (``make typ`` 1 min 13 s). The trim seed is unchanged,
       since its time is the SAR transient's clock edges on the transistor logic.
     - the run time of ``make typ`` in the README; the trim bench's ``seconds``; pending row ``trim_seed_time``
   * - 25
     - The plan has the falling edge of CFG_LOAD store the code. The RTL loads it on gated clock edges while
       CFG_LOAD is high, so in Icarus a write with CLK stopped left code 16, an 8 ns CFG_LOAD pulse stored
       nothing, a CFG_CODE change 5 ns before the fall was lost, and an 8 ns TRIM_START started no search. The
       logic bench held CFG_LOAD for six cycles with the clock running and could not see this.
     - medium
     - The datasheet's procedure now asks for CLK running, CFG_LOAD high for at least two cycles with CFG_CODE
       settled one cycle before its fall, and TRIM_START high for two cycles. The RTL is unchanged, since a
       store on the fall of CFG_LOAD would add a clock domain to the code register.
     - the logic bench's checks of a two-cycle write and a two-cycle TRIM_START
   * - 26
     - The spread bench built the nominal model's DAC from single-bit weights measured from code 0, which do not add
       up to the transistor DAC's steps: the model's step from code 15 to 16 was 0.66, 0.72 and 0.47 of an LSB at
       tt, ss and ff, against 1.00 to 1.10 in the transistors' sweep of all 32 codes, and with the planted DAC fault
       the model stepped back by 0.28 LSB there.
     - low
     - The nominal model keeps one LSB for every code, and only the mismatch of each bit, taken against the mean
       over the seeds, goes into the drawn pixels.
     - row threshold_spread at every corner
   * - 27
     - A 1 ns step on VSSA moves VSF and not VTHF, because IN follows VSSA through the input device and VCSA follows
       IN through the charge on Cf, while VTH is held against the board's ground. 20 mV gave 18.7 to 19.7 mV toward
       the threshold and 40 mV fired the pixel at ss_1v62_0c. With the sensor returned to the board's ground, 10 mV
       pushes 1 fC through Cf and fires every corner.
     - high
     - The sensor returns to the pixel's VSSA, as the datasheet states. VTH reaches the threshold follower through
       140 kOhm of generic poly and 1.1 pF of MIM to VSSA (about 150 ns), which leaves 6.4 to 7.0 mV for a 20 mV step.
     - row ground_step at every corner (ground bench, which also prints the sensor on the bench's ground); noise bench
   * - 28
     - Near threshold HIT stopped partway: peaks of 0.26 to 1.66 V for 0.56 to 0.62 fC at tt_1v80_27c, full swing
       only from about 0.64 fC, which a ToT counter or a TDC would misread. Plus and minus 4.8 sigma of the
       untrimmed threshold take 120% of the trim range, because the first stage's gain of about 1 lets the second
       stage's mirrors reach the input undivided.
     - high
     - X drives the old output inverter as a level shift to a rail-to-rail node, then a Schmitt trigger and an
       output inverter on VDDD, with nothing fed back into OUTA, OUTB or X. The trim range is not repaired: more
       first-stage gain at the same pole needs more gm in the drawn core's pair (design failures, untrimmed spread).
     - rows runt_sweep, runt_peak, runt_width, runt_split and pulse_minus_dc at every corner; ``make mc SEEDS=20``;
       pending row ``trim_range_share``
   * - 29
     - After a 10 fC hit, K droops by about Q/C_K (7.3 to 8.7 mV), M4 sinks less from IN, and VSF sags 10.7 to
       11.6 mV 2 us later, so a 0.7 fC hit there is lost at every corner. A larger C_K alone takes start-up past
       100 us, because K charges from zero at about 10 nA.
     - high
     - C_K of 3.2 pF and M4 at 0.45 by 20 um, so tau = C_K/gm4 roughly doubles (4.4 to 5.0 mV at 2 us). K is
       pre-charged at power-up by a follower from a replica of M4, which a timer turns off after about 10 us
       (start-up 31 to 34 us).
     - rows recovery_sag and recovery_hit (recovery bench) at every corner; rows startup, enc, tot_monotonic,
       tot_8fc, baseline_shift and stability kept
   * - 30
     - After the discriminator gained its level shift, Schmitt trigger and output inverter after X, the model still
       ended at the second stage, so its HIT had no hysteresis and came 3 to 4 ns before the extracted pixel's.
     - medium
     - The model has the level shift, the Schmitt trigger as a state equation and the inverter after X, VTHF's rise
       with VSF, and the pull of X on the first stage, each from block runs at the bench's corner. Its edge still
       comes 2.4 to 3.1 ns early at the worst of 1.5, 2 and 8 fC, against an aim of 1 ns that is on the pending list.
     - model bench at every corner (row model_agreement, figure edge_error_ns); spread, timewalk and logic benches
   * - 31
     - In ``make trim`` at ff_1v98_70c a code flop (bit 4, a dfstp_1) flipped 12 ns after a gated clock edge with
       its inputs and supplies steady, and the search ended 4 LSB off its DC best code. The SAR transient ran at
       trtol=2, which let one step carry a latch node past its trip point.
     - high
     - The SAR transient runs at trtol=1, and the trim command fails when a code bit changes more than 2 ns away
       from a decision edge, as it fails on an INJ pulse off the trial timing.
     - row trim_search (five seeds at tt_1v80_27c); two seeds each at ss_1v62_0c and ff_1v98_70c by hand
   * - 32
     - CI took 33 to 36 minutes on 8 cores and 65 min 54 s on 2, against 30 and 90, and trtol=1 adds about 40% to
       each trim seed.
     - medium
     - The search steps on a divided clock (a quarter of the edges at most flops, same pins and trial length). It did
       not shorten the transient, because ngspice's cost follows whether a gated clock toggles, not its load
       (design failures). The trim seed's time stays on the pending list.
     - the CI times in the README; pending row ``trim_seed_time``
   * - 33
     - A hit close to a CLK edge reads 25 ns late. With the ring at the fast end of 5% (1.484 ns), 16 cycles fit in
       23.75 ns, so a hit in the first 1.2 ns after an edge counts 16 and a 4-bit fToA wraps to 0. A separate TS
       latch and ring-stop flop can disagree on a hit inside their setup window, and a TS that steps on the
       latching edge gives old or new values with the skew along the column.
     - high
     - One hit flop decides: the first CLK rising edge after it sets the decision flop, which latches TS and stops
       the ring. fToA has 5 bits. The Gray counter steps on CLK's falling edge, so TS is steady 12.5 ns either side
       of every latching edge.
     - tdc bench, hits 50 ps either side of a CLK edge (row tdc_edge_reads, ``make tdc`` at tt_1v80_27c, outside
       CI); the planted fault with the Gray counter on CLK's rising edge, caught by the readout bench in CI. The
       other corners are on the pending list.
   * - 34
     - An 8-bit TS wraps every 6.4 us, but a 384-bit shift chain takes 9.6 us to read, so a third of the hits
       alias, and shifting 24 flops a pixel at 40 MHz costs about 44 uW a pixel, past the 30 uW row.
     - high
     - A 12-bit TS (102.4 us) and data-driven readout: the foot takes the hit flags by priority and only a hit
       pixel drives the column's bus, so a readout costs energy a hit, not a clock. The PLL's power is counted
       apart, since one PLL serves a chip.
     - readout bench in Icarus, 16 pixels at gate level (rows readout_failures and readout_checks); the power
       row with the pixel's TDC logic and the Gray bus running; the foot bench for a readout's energy
   * - 35
     - A column bench of 16 whole pixels as transistors (about 70,000 devices) through 20 us of lock, a hit and a
       readout, at the 30 ps steps of a 640 MHz ring, runs 400 to 800 times the pixel's 6 us run, about a day a
       corner, because ngspice factors the whole matrix at every step, idle pixels too.
     - high
     - Lock is shown only in the pll bench. The column bench starts from the locked VCTRL with .ic and runs about
       1 us around the hit, with pixels 7 to 9 whole and the other 13 pixels' logic held quiet in d_cosim behind
       real buffers. The readout is proven at gate level for 16 pixels.
     - pll bench (row pll_lock); column bench (``make column``), its run time recorded in the verification
       document
   * - 36
     - The pixel does not fit a 100 um pitch: the drawn core alone is 84% of 10,000 um2, and the routed trim logic
       (about 3,500 um2), the TDC (about 2,400 um2), the DAC, the second stage, the injection, the larger C_K and
       the VTH filter bring it to about 16,000 um2.
     - medium
     - A 130 um square pitch until an area table of the drawn blocks sets it, with MIM over the logic where the
       routing leaves the upper metals free. The column's rails and bias lines are estimated for that pitch.
     - column_bias bench (rails at 130 um a pixel); the area table comes with the column's drawing, which is on
       the pending list
   * - 37
     - A tdc bench of 40 hit times 0.625 ns apart puts 2 or 3 samples in each 1.5625 ns bin, so it reads every
       bin as 1.25 or 1.875 ns whatever the ring does: a perfect ring fails and a ring 5% off looks the same.
     - high
     - The ring's period from one free-running run of 16 periods, and each fToA code edge by bisection on the hit
       time (six halvings, about 10 ps), on gro and pixel_tdc alone with HIT from the real output stage.
     - tdc bench (rows tdc_code_edges, tdc_bin_mean, tdc_dnl and tdc_inl, ``make tdc``); the planted fault with a
       seven-stage replica in the PLL
   * - 38
     - VDDD 0.36 V above VDDA at ff_1v98_70c: the inverter after X, on VDDD, idled half on and HIT never fell.
     - high
     - Inverter moved to VDDA and VSSA; the Schmitt trigger on VDDD takes Z.
     - supply_split bench (rows split_pulses, split_tot_8fc)
   * - 39
     - Test-pulse levels unnamed; DC threshold read at X's crossing, not HIT's; datasheet power 23.9 uW; a margin
       ignoring the cells' junctions.
     - low
     - VCALL 0.6 V named; the reading point stated; the power bench's figure given; the margin withdrawn.
     - documents only
