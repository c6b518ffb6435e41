# leopix

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A
charge-sensitive amplifier with Krummenacher feedback integrates hits of 1 to 10 fC from a 100 fF sensor, a
two-stage leading-edge discriminator fires on them, and a 5-bit current DAC trims the threshold of each pixel. A
small SystemVerilog block runs the production trim as a successive-approximation search, and is simulated as
standard-cell transistors in every bench of the whole pixel.

```
 IN ──┬──────────[csa]── VCSA ──[SF]── VSF ─┐
      │  Cf            │                    ├─[disc_input]─[discriminator]── HIT ──┐
      ├──[krummenacher]┘ VREF  VTH─[RC]─[SF]┘        ▲ steered current           │
      └──[inject]◄── VCALH, VCALL, INJ          [dac5]◄── CODE[4:0] ──[trim_sar]◄┘
 IREF ──[bias]── every bias voltage
```

The core (the CSA, its Krummenacher network and the discriminator input pair) is drawn in Magic
(`layout/core.tcl`) and extracted, and every pixel bench simulates that extracted core with the other blocks as
schematics (junction areas and estimated wire loads). The stability bench alone wires the leaf schematics of the
core itself, because it breaks the loop at VCSA.

## Results

Figures from one whole CI run in a fresh clone with an empty HOME (`bash .ci/run` on commit 91e8c14), which ran
`signoff run` on `signoff/leopix.toml` and on `signoff/leopix_core.toml` side by side, both ending SIGNOFF PASS.
What stays open is on the project's own part of the pending list: the ENC stretch figure, the trim range, the test
pulse at the crossings and the trim seeds' run time. It took 36 min 7 s on 8 cores, against the 30 minutes we aim
for. The five trim seeds run side by side and set that time. A later whole CI run on commit 2bfa824, held to two
cores (`taskset -c 0,1 bash .ci/run`, fresh clone, empty HOME), also ended SIGNOFF PASS for both configurations in
65 min 54 s; every figure of a sign-off row in the table below, and the sigma before trim, came out the same to
the digits given, and its trim seeds took 782 to 1176 s each. The limits are the specification's.
Rows marked extracted come from benches that simulate the extracted core with the other blocks as schematics.
The phase margin comes from the leaf schematics of the core. Rows marked model come from the Verilog-A model with its
parameters taken at the same corner from block runs of the extracted pixel.

| Row | Limit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|
| 2 fC hit gives one HIT edge | 1 | extracted | 1 | 1 | 1 |
| HIT edge after a 2 fC hit (ns) | | extracted | 31.3 | 31.9 | 32.4 |
| charge gain at 2 fC (mV/fC) | 50 to 90 | extracted | 63.9 | 55.2 | 74.9 |
| ENC, no leakage (e rms) | 200 (stretch 120) | extracted | 161.5 | 156.6 | 172.8 |
| ToT monotonic, 1 to 8 fC | yes | extracted | yes | yes | yes |
| ToT at 8 fC (us) | 2 | extracted | 0.63 | 0.71 | 0.58 |
| time walk 1.5 to 8 fC (ns) | stretch 10 | extracted | 8.4 | 8.3 | 9.3 |
| baseline shift, 2 nA at 70 C (mV) | 25 | extracted | 0.065 | 0.069 | 0.060 |
| false hits with 30 mV supply ripple | 0 | extracted | 0 | 0 | 0 |
| power, idle with the clock running (uW) | 30 | extracted | 23.4 | | |
| phase margin of the CSA loop (deg) | 60 | schematic | 68.4 | 71.9 | 64.0 |
| start-up settling (us) | 100 | extracted | 64.0 | 79.5 | 50.8 |
| Krummenacher tail headroom after start-up (V) | | extracted | 0.54 | 0.22 | 0.89 |
| input device current, operating point and transient (uA) | | extracted | 2.49 | 2.38 | 2.60 |
| VTH calibrated for 0.6 fC at code 16 (V) | | extracted | 0.946 | 0.938 | 0.955 |
| trim search against the DC best code (LSB), five seeds | 1 | extracted | 1, 0, 1, 1, 1 | | |
| pulse minus DC threshold at code 16, no mismatch (LSB) | | extracted | 0.17 | | |
| model peak at 2 fC against the transistors (%) | 5 | model | 0.27 | 0.25 | 0.31 |
| threshold sigma before trim, 200 pixels (fC) | | model | 0.211 | 0.233 | 0.194 |
| threshold sigma after trim, 200 pixels (fC) | 0.03 | model | 0.0180 | 0.0210 | 0.0207 |
| logic bench around the model: failures, of checks | 0, at least 32 | RTL and model | 0 of 76 | | |
| outputs unknown after reset | 0 | RTL and gates | 0 of 76,438 samples | | |
| setup and hold slack at the slow and fast corners, 5% derate (ns) | 0 | routed | 12.37 (slow), 0.129 (fast) | | |
| detailed-route violations | 0 | routed | 0 | | |

The trim search ran on five mismatch seeds at tt_1v80_27c. The SAR on the whole pixel ended at codes 16, 11, 14, 18
and 11 against DC best codes of 17, 11, 15, 19 and 12, so the row is met. Each seed took 1228 to 1574 s in that run,
against an aim of 12 minutes, which is on the pending list. Every INJ pulse sat within 0.03 ns of the RTL's trial
timing, and the worst gated-clock edge at the flops was 0.10 to 0.31 ns (20 to 80%). The spread bench took 176 to
279 s a corner and the model bench 17 to 102 s. `make typ` took 1 min 13 s on a quiet machine (commit 7240d43).

The pixel configuration's planted faults were each caught in that run: the IREF diode with one finger by the power
row (43.7 uW), the DAC reference mirror at half its length by the threshold spread (0.033 to 0.037 fC at the three
corners), and CFG_LOAD leaving INJ high by the logic bench (4 failures). The fault runs took 417 s.

The core's own configuration gives DRC clean in Magic and KLayout, an LVS match of 24 devices and 12 ports, a core
area of 8398.5 um2, and the planted layout fault (the Krummenacher well on VDDA) caught by LVS. `doc/pex.rst`
compares the noise bench on the schematic and the extracted core.

The discriminator bench (`signoff sim signoff/leopix.toml discriminator --corner C`, the pixel without its logic,
extracted core) gives the offset of the 0.6 fC test pulse against the DC threshold at code 16, the LSB, the
first-stage pole and the DC thresholds of all 32 codes. Since the Schmitt output stage went in, the offset holds
within half an LSB at every corner and is the project's row pulse_minus_dc. The run at ss_1v62_0c takes about
6 minutes of one core, because most of its DC points step gmin. All three runs are from commit 7cb6251.

| Figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| pulse minus DC threshold (LSB) | 0.11 | 0.39 | -0.37 |
| LSB at the pair (mV) | 3.52 | 3.04 | 4.18 |
| first-stage pole (ns) | 3.54 | 4.42 | 3.01 |
| codes missing, of 32 | 0 | 0 | 0 |
| smallest and largest code step (LSB) | 1.00, 1.06 | 1.00, 1.05 | 1.00, 1.10 |

The runt bench (`signoff sim signoff/leopix.toml runt --corner C`, the pixel without its logic, extracted core)
sweeps 31 hits from 0.50 to 0.80 fC in 0.01 fC steps, 2.5 us apart, in one transient. Every hit that takes HIT past
10% of VDDD must bring it to 90% and hold it above half VDDD for at least 2 ns, which the rows runt_peak and
runt_width check, and no hit may give two edges (runt_split). The runs below are from commit 13617fb and took
about a minute a corner.

| Figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| hits that fire, of 31 | 19 | 17 | 18 |
| lowest HIT peak (share of VDDD) | 1.003 | 1.013 | 1.010 |
| narrowest pulse at half VDDD (ns) | 17.6 | 29.1 | 25.0 |
| split pulses | 0 | 0 | 0 |

The crossings of the ranges (`make crossings`, outside CI, on the extracted core, commit 1062c42) are in
`doc/crossings.rst`. Every block works there and every row is met. The pulse offset reaches 0.76 LSB with slow
transistors and low passives and -0.91 LSB with fast transistors and high passives, which is on the pending list.

## Mismatch

`make mc SEEDS=20` runs the pixel without its trim logic at tt_1v80_27c on 20 fixed mismatch seeds
(`signoff sim signoff/leopix.toml mc --samples 20`, then `leopix/mc_summary.py` over the runs). VTH is calibrated
once on the pixel without mismatch, until a 0.6 fC hit at code 16 just fires, and held for every seed, so each
seed keeps its own offset. A seed's threshold is the DC level at the discriminator input, above the VSF baseline,
at which its discriminator flips at code 16 with VTH held, divided by that seed's charge gain (the VSF peak over
its baseline for a 2 fC hit, as the pixel bench measures it). The trim range is 31 LSB of the pixel without
mismatch, with the LSB taken from its flips at codes 15, 16 and 17 and converted by its charge gain.

The figures below come from one run of `make mc SEEDS=20` on commit 8af4680, with the extracted core and the
other blocks as schematics. The 20 seeds took 313 s on four cores.

| Seed | Threshold at code 16 (fC) | Charge gain (mV/fC) | VSF baseline (mV) | VCSA baseline (mV) |
|---|---|---|---|---|
| 1 | 0.6240 | 64.28 | 397.24 | 894.18 |
| 2 | 0.3302 | 63.73 | 409.16 | 906.19 |
| 3 | 0.5686 | 63.95 | 394.04 | 892.41 |
| 4 | 0.7316 | 63.66 | 395.04 | 890.55 |
| 5 | 0.3648 | 63.29 | 406.08 | 908.66 |
| 6 | 1.0571 | 64.07 | 395.47 | 896.90 |
| 7 | 0.2195 | 63.28 | 405.23 | 901.58 |
| 8 | 0.3646 | 63.87 | 401.36 | 899.84 |
| 9 | 0.4959 | 64.02 | 396.30 | 893.26 |
| 10 | 0.3573 | 63.96 | 400.24 | 897.05 |
| 11 | 0.7781 | 63.75 | 399.45 | 901.85 |
| 12 | 0.6239 | 63.87 | 406.15 | 907.72 |
| 13 | 0.9499 | 63.79 | 402.11 | 902.62 |
| 14 | 0.4288 | 63.87 | 391.06 | 895.62 |
| 15 | 0.6319 | 63.04 | 397.70 | 902.03 |
| 16 | 0.4927 | 63.49 | 399.31 | 898.82 |
| 17 | 0.5306 | 63.83 | 404.22 | 901.18 |
| 18 | 0.7653 | 63.33 | 397.59 | 896.01 |
| 19 | 0.4264 | 65.02 | 394.55 | 892.72 |
| 20 | 0.4929 | 63.37 | 406.71 | 903.82 |

| Figure | Value |
|---|---|
| VTH calibrated without mismatch (V) | 0.9461 |
| threshold at code 16 without mismatch (fC) | 0.584 |
| untrimmed threshold, mean of the seeds (fC) | 0.562 |
| untrimmed threshold, sigma (fC) | 0.214 (13.6 mV at the pair) |
| lowest and highest seed (fC) | 0.220 (seed 7), 1.057 (seed 6, 8.6 LSB above the nominal threshold) |
| charge gain, mean and sigma (mV/fC) | 63.77, 0.43 |
| VSF baseline, mean and sigma (mV) | 400.0, 5.0 |
| VCSA baseline, mean and sigma (mV) | 899.2, 5.3 |
| VTHF at the held VTH, sigma (mV) | 2.6 |
| left at the pair, the discriminator and the DAC, sigma (mV) | 12.2 |
| LSB without mismatch | 3.516 mV, 0.0551 fC |
| trim range, 31 LSB (fC) | 1.708 |
| plus and minus 4.8 sigma over the trim range | 120% |

Every seed lies within reach of the trim range, but plus and minus 4.8 sigma do not fit it, so this stays open in
`signoff/pending`. A first run on the schematic core (commit 9771f3a) gave 0.207 fC sigma and 126%. Four times the
gate area in the Krummenacher pair and both followers took VCSA from 9.0 to 5.2 mV sigma and VTHF from 5.6 to
2.6 mV, and a 14% larger DAC current widened the range, but the spread left at the pair, the discriminator and the
DAC is now the largest term. Shifting each device's threshold in turn puts 9.2 mV of it in the discriminator's
mirrors and diodes and 7.9 mV in the core. Larger or slower mirrors there cost 0.4 to 0.8 LSB of pulse response,
and a larger LSB raises the spread with it and leaves more rounding after trim, so neither was kept (see the design
failures).

## Model and threshold spread

The Verilog-A model (`model/pixel.va`, built by OpenVAF) stands in for the pixel in the spread, the logic bench and
the long sweeps. `model/pixel_analog.spice` gives it the pins of the pixel without its trim logic, so the pixel
benches' drive runs it unchanged. The model bench (`leopix/model.py`) takes every parameter from block runs of the
transistors at the corner it runs at, with the extracted core and the other blocks as schematics, and none from the
pulses that it is judged on. The Krummenacher tail current and the pair's slope come from a DC sweep of the sensor
leakage past compensation, where M4 is off and the left branch carries the leakage, and M4's slope from the same
sweep below it. Cf, the closed-loop rise and the Krummenacher tail capacitance come from the AC response to a
current at IN, and the followers from DC sweeps of VREF and VTH and one pole in AC. The follower's large-signal
slope and the CSA's slew rate come from a 5 fC hit. The LSB comes from DC flips at codes 15 and 17. The first
stage's pole and the pull of X on it come from AC at code 16, fitted together, and the second stage from the same
run. VTHF's rise with VSF comes from the AC response to a current at IN. A ramp of VTH up through the flip at code
16 and back gives the DC threshold (where HIT falls), the level shift's width and the Schmitt trigger's two trips,
and the 5 fC hit gives their time constants. The bench then runs the model and the transistors on the same 2 fC hit
and prints the model's peak at the discriminator input against theirs, and runs one transient on each with hits of
1.5, 2 and 8 fC and prints HIT's edges and the worst difference (`edge_error_ns`). It stops with an error if an
operating point came from ngspice's transient fallback, or if `build/model/pixel.osdi` is missing or older than its
source. The second-order closed-loop rise and the source follower's exponential rise carry most of the peak's
agreement (design failures). The model's edge comes 1.0 to 3.1 ns early, against an aim of 1 ns that stays open,
because the transistor VCSA dips through Cf on large hits and starts late, and the model's does not.

The spread bench (`leopix/spread.py`, row threshold_spread) runs at every corner. It takes the model card as the
model bench does, calibrates VTH on the model pixel without mismatch until 0.6 fC at code 16 just fires, and holds
it. It then runs 20 seeded draws of the transistor pixel without its logic (`leopix/blocks.py`). A bench source
servoes VTH in each until the discriminator's second-stage node sits at mid-supply, which gives the DC flip at codes
16, 0, 1, 2, 4 and 8 in one operating point each, and a 2 fC transient gives the charge gain. From these come the
sigmas of the threshold at code 16, of the LSB as a whole, of each bit's step beyond it, and of the charge gain. The
corner's ENC comes from the noise bench's own deck. The bench draws 200 model pixels (fixed seed) from these sigmas,
adds the ENC to each as seeded noise on its VTH, and lets the RTL trim them with TRIM_VOTES high in ngspice's
d_cosim (`leopix/sar_array.py`, 40 pixels a deck). Each pixel's threshold before trim (code 16) and after (its final
code) is its DC flip set against the model's pulse height per charge. `make dispersion` runs the same bench on 1000
pixels a corner, and the datasheet gives its figures.

## Trim logic

The logic bench (`leopix/logic.py`) runs `rtl/trim_sar.sv` in Icarus inside d_cosim around 52 model pixels with one
typical card. Each pixel's offset sets the code it should trim to, and the expected code comes from the model's own
DC thresholds of all 32 codes, never from the RTL. Among the cases are targets across the whole range and beyond it,
a pixel that fires at code 16 without a hit, noisy pixels with votes (which may miss by one code, since a miss of two
needs a wrong vote 1.5 LSB from the threshold), CFG_LOAD and reset in the middle of an injection, and the shortest
write and start that the datasheet allows. The Icarus link carries 32 bits a port and an XSPICE instance with about
390 connections crashes ngspice, so the harness splits larger arrays into decks of 40 pixels.

The reset test (`leopix/reset.py`) drives 200 seeded input histories before each reset, with X and Z on the inputs,
searches cut short, CFG_LOAD held high, HIT toggling and the clock running or stopped, on the RTL and on the gate
netlist with the kit's functional cell models, and counts every output that is X or Z from 5 ns after RST_N falls.

`flow/flow.py` runs the stock OpenROAD flow on the logic at 40 MHz with the slow (ss_100C_1v60) and fast
(ff_n40C_1v95) Liberty corners, a 5% derate and HIT as a clock of its own, whose paths into the CLK domain keep one
period as a bound and no hold check. The pixel benches simulate the logic as `rtl/synth.tcl` synthesises it, with
one clkbuf_8 after the clock gate, not the routed block, which has its own synthesis, 15 port buffers and a tree of a
clkbuf_16 root and four clkbuf_16. A one-off OpenSTA comparison of the two netlists at the slow and fast Liberty
corners (made while writing the flow script, not kept) put the routed block's clock at the flops 0.3 to 0.4 ns later
at the slow corner, with 0.1 ns of skew, and INJ 0.6 to 0.9 ns later. Against the 25 ns cycle and trial windows of at least
200 ns this moves no figure of the pixel, and HIT sees the same two gate pins plus 1.2 fF of wire. Simulating the
routed block would add 36% more transistors to the trim seeds, so we keep the synthesised netlist until the logic's
layout is final.

## Use

On a fresh machine with the tools below on PATH, the first command runs the whole pixel at typical (a 2 fC hit
from the sensor model to the discriminator edge; it prints the edge time, the charge gain and the threshold VTH it
calibrated), and the second installs the Python test packages and runs everything that CI runs:

```
make typ
bash .ci/run
```

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem,
Magic, Yosys, Icarus Verilog, OpenVAF, OpenROAD with the stock flow under `FLOW_HOME`, and the SKY130 kit under
`PDK_ROOT`. The Python commands need numpy, which `.ci/run` installs, and `make plots` needs matplotlib.
`make check` ends with `signoff run` on
`signoff/leopix.toml` (the whole pixel) and on `signoff/leopix_core.toml` (the drawn core: DRC, LVS and the ENC row
on its extraction). The last line of each is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

| Target | What it does |
|---|---|
| `make netlists` | netlists the leaf schematics with xschem and synthesises the trim logic to `sky130_fd_sc_hd`, both into `build/netlist` |
| `make typ` | the pixel bench at tt_1v80_27c |
| `make corners` | the pixel bench at every corner |
| `make trim CODE_TARGET=0.6fC` | the transistor trim search on two mismatch seeds; prints `sar_code` and the DC best code |
| `make mc SEEDS=20` | the pixel at tt_1v80_27c over fixed mismatch seeds: untrimmed threshold, charge gain and baselines per seed, and their spread |
| `make test` | the Python unit tests and the trim logic's own RTL test in Icarus |
| `make check` | everything CI runs |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (see the Crossings document), about 15 minutes on three cores (`LANES=3`) |
| `make layout` | draws the core with Magic into `build/layout` (`make layout-png` remakes `doc/core_layout.png`) |
| `make pex` | extracts the core and runs its noise bench at every corner, schematic and extracted side by side |
| `make model` | builds the Verilog-A pixel model `model/pixel.va` with OpenVAF into `build/model/pixel.osdi` |
| `make timewalk` | the discriminator edge and ToT from 1 to 10 fC on the model at every corner, with its parameters from that corner's transistors, into `build/timewalk.csv` |
| `make dispersion` | the spread bench on 1000 model pixels at every corner (`DISPERSION_PIXELS`), each corner's thresholds before and after trim in its `spread.csv` under `build/signoff/dispersion` |
| `make plots` | the tot bench at every corner, then the datasheet's curves into `doc/` from it, `make timewalk` and `make dispersion` (needs matplotlib) |
| `make logic-bench` | the trim logic in d_cosim around model pixels |
| `make reset` | the trim logic's reset test in Icarus, on the RTL and on the gates |
| `make flow` | the trim logic through the stock OpenROAD flow in `build/flow` |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: csa, krummenacher, disc_input, discriminator, dac5, inject, bias, vth_filter |
| `spice/` | the levels above them: core (CSA, Krummenacher, discriminator input), pixel, and the pixel without its trim logic |
| `rtl/` | the trim logic and its synthesis script |
| `model/` | the Verilog-A pixel model and its wrapper in the pixel's pins |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the trim logic, and the script that runs it |
| `layout/` | the Magic script that draws the core |
| `tools/` | the gate-netlist to SPICE converter, the core flattener, the layout picture, the extraction comparison, the ENC budget and the datasheet's plots |
| `benches/` | ngspice decks, one for each transistor row, the discriminator and trial timing decks, and the shared pixel drive |
| `leopix/` | the command benches: trim search, mismatch (`make mc`), model, spread, time walk, logic and reset, with the model-pixel array in d_cosim, the crossing runs' script, and the ngspice run and log checks they share (`leopix/spice.py`) |
| `signoff/` | the sign-off configurations of the pixel and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `doc/` | the datasheet and its plots, the design review, the design failures, the crossings, the extraction results and the core's layout picture |

## Notes on the benches

Every pixel bench drives each pin through a source impedance (1 kOhm on signal pins, 1 Ohm on supplies), loads
HIT with a `sky130_fd_sc_hd__inv_1`, and runs the 40 MHz clock into the trim logic, which stays clock-gated unless it
searches. The logic stays as transistors where it acts or is loaded (pixel, ripple, power and the trim search).
The noise, tot, leakage, start-up, discriminator and mismatch decks use the pixel without its trim logic
(`spice/pixel_analog.spice`), which takes CODE from the pins' source impedance, and the trial timing deck wires the
analog blocks alone. Benches that need a threshold first
bisect VTH in six steps from 0.90 to 1.00 V until a 0.6 fC hit at code 16 just fires (`benches/calibrate.spice`),
as a tester sets the global threshold. The start-up bench holds the clock low, because the logic sits in reset through the ramp.

The noise bench checks its operating point against its own transient before the hit (VCSA, VSF, IN and the
input device's current) and stops with an error when they differ. It first runs 95 ns of transient and takes VCSA,
IN and the Krummenacher node K from its last point as the guess for the operating point, which then converges
directly at every corner. Its report (`benches/noise_report.py`, `post.log` of each run) fails when ngspice
needed gmin or source stepping for the .noise operating point, and names the five largest noise contributors. The
stability bench likewise takes VCSA, IN and K from a first operating point as the guess for its two .ac runs, which then
converge directly at every corner.

The trim command (`leopix/trim.py`) calibrates VTH once on the pixel without mismatch and holds it for the seeded
run, so each seed keeps its own offset. The SAR then runs on the whole pixel with the logic as transistors under
Gear integration with a truncation error tolerance of 2 and a 5 ns step bound, for as long as the
trial timing in `rtl/trim_sar.sv` needs (5.8 us today). The command prints the worst 20 to 80% edge of the gated
clock at the flops (`clock_slew_ns`), and stops with an error unless every INJ pulse sits within 2 ns of the RTL's
trial timing (`injection_error_ns`), so a phase counter that skips a count fails the seed. The DC sweeps of all 32 codes run on the same seed with the logic's instance left out
and its outputs held by sources. That instance is the last in the pixel, so the analog blocks draw the same mismatch,
which the command checks on three operating-point voltages before it sweeps. The best code is the one whose DC
threshold lies nearest the height of the SAR's own test pulse.

The recovery bench (`benches/recovery.sp`, the pixel without its logic) puts a 10 fC hit at 0.5 us and a 0.8 fC hit
2 us later, from a second source of its own, in one transient after the VTH calibration. It prints how far VSF
stands below its baseline 1, 2 and 5 us after the large hit, the droop of the Krummenacher node K, and whether the
small hit fires HIT (past 0.9 V, as in the calibration). The 5 us figure includes the small hit's own share of the
sag. It takes about 7 s a corner.

The trial times of the trim logic come from the trial timing bench (`benches/trial_timing.sp`), which runs the
analog pixel without the logic and drives INJ and CODE through 1 kOhm with 1 ns edges. It prints the HIT delay of
the test injection just above threshold and with 3 mV more overdrive, the time after INJ falls until VSF against
VTHF is back within 0.25 mV of its baseline, and the settling of an 8-LSB code step. On the schematic netlists
(`signoff sim signoff/leopix.toml trial_timing --corner C`):

| Figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c | Trial time (cycles of 25 ns) |
|---|---|---|---|---|
| code step settled to 0.1 LSB (ns) | 18.3 | 17.3 | 36.8 | wait, 8 |
| HIT after INJ, at threshold (ns) | 69.2 | 74.2 | 67.1 | inject, 10 (two go to the synchroniser) |
| HIT after INJ, 3 mV over (ns) | 51.3 | 55.5 | 51.0 | |
| back within 0.25 mV after INJ falls (ns) | 449 | 520 | 362 | recover and wait, 34 |

The trial counts were chosen on the netlists before the discriminator change, which gave a slower code step at
ff_1v98_70c (103 ns) and a recovery of 543 ns at ss_1v62_0c. The figures above are from the schematic core. With the
extracted core and the larger followers (commit 63650de) the same bench at ss_1v62_0c gives a code step of 17 ns,
HIT 88 ns after INJ at threshold (70 ns with 3 mV more) and a recovery of 801 ns, inside the 850 ns of the trial
but with little to spare.

The ground bench (`benches/ground.sp`, the pixel without its logic, row ground_step) calibrates VTH, gives the
charge gain from a 2 fC hit, and then steps VSSA up by 10 mV, back, up by 20 mV and back, and VDDA the same, with
1 ns edges 2 us apart in one transient. After each step it prints the highest VSF against VTHF over its level before
the step, in mV and in fC, and the false hits. A second transient repeats the VSSA steps with the sensor on the
bench's ground (`sensor_ground=1` in the drive), printed only. The VTH filter in the pixel (`xschem/vth_filter.sch`)
leaves 6.4 to 7.0 mV for a 20 mV step on VSSA, with no false hit at any corner (commit 0f71060, about 15 s a
corner); the datasheet gives the figures.

The benches with the logic (pixel, ripple, power and the SAR transient) use ngspice's KLU solver, which takes the
whole pixel's operating point in 1.8 s instead of 8.6 s. KLU had lost that operating point at ss_1v62_0c before
the start-up repair (see the design failures), and converges there now.
