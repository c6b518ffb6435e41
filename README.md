# leopix

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A
charge-sensitive amplifier with Krummenacher feedback integrates hits of 1 to 10 fC from a 100 fF sensor, a
two-stage leading-edge discriminator fires on them, and a 5-bit current DAC trims the threshold of each pixel. A
small SystemVerilog block runs the production trim as a successive-approximation search, and is simulated as
standard-cell transistors in every bench of the whole pixel.

```
 IN ──┬──────────[csa]── VCSA ──[SF]── VSF ─┐
      │  Cf            │                    ├─[disc_input]─[discriminator]── HIT ──┐
      ├──[krummenacher]┘ VREF      VTH ─[SF]┘        ▲ steered current           │
      └──[inject]◄── VCALH, VCALL, INJ          [dac5]◄── CODE[4:0] ──[trim_sar]◄┘
 IREF ──[bias]── every bias voltage
```

The core (the CSA, its Krummenacher network and the discriminator input pair) is drawn in Magic
(`layout/core.tcl`) and extracted, and every pixel bench simulates that extracted core with the other blocks as
schematics (junction areas and estimated wire loads). The stability bench alone wires the leaf schematics of the
core itself, because it breaks the loop at VCSA.

## Results

Figures from one whole `signoff run signoff/leopix.toml` in a fresh clone (the CI script, `bash .ci/run`, on commit
29ae779), on the schematic netlists. The limits are the specification's. Rows
that are still open are listed in `signoff/pending`.

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| 2 fC hit gives one HIT edge | 1 | 1 | 1 | 1 |
| HIT edge after a 2 fC hit (ns) | | 20.9 | 21.9 | 21.1 |
| charge gain at 2 fC (mV/fC) | 50 to 90 | 61.2 | 54.1 | 73.3 |
| ENC, no leakage (e rms) | 200 (stretch 120) | 178.3 | 171.5 | 188.1 |
| ToT monotonic, 1 to 8 fC | yes | yes | yes | yes |
| ToT at 8 fC (us) | 2 | 0.63 | 0.70 | 0.60 |
| time walk 1.5 to 8 fC (ns) | stretch 10 | 5.8 | 6.1 | 6.1 |
| baseline shift, 2 nA at 70 C (mV) | 25 | 0.11 | 0.12 | 0.10 |
| false hits with 30 mV supply ripple | 0 | 0 | 0 | 0 |
| power, idle with the clock running (uW) | 30 | 22.8 | | |
| phase margin of the CSA loop (deg) | 60 | 73.5 | 74.4 | 72.8 |
| start-up settling (us) | 100 | 61.9 | 77.0 | 49.1 |
| Krummenacher tail headroom after start-up (V) | | 0.54 | 0.22 | 0.89 |
| VTH calibrated for 0.6 fC at code 16 (V) | | 0.941 | 0.935 | 0.949 |
| trim search against the DC best code (LSB), five seeds | 1 | 1, 1, 0, 1, 1 | | |
| pulse minus DC threshold at code 16, no mismatch (LSB) | | 0.47 | | |

In the CI run before that one (commit 1f413ea) the noise bench still ran on the whole pixel, and at ff_1v98_70c its
.noise operating point failed every stepping method and came from ngspice's fallback, which gave a wrong 24.5 e. The
bench now runs the pixel without its logic, converges directly at every corner and stops with an error unless its
operating point matches its own transient (see the design failures). Every other figure of the two runs agrees. The
ENC stretch row is missed at every corner.

The trim search ran on five mismatch seeds at tt_1v80_27c. The SAR on the whole pixel ended at codes 8, 18, 14, 16
and 12 against DC best codes of 9, 19, 14, 17 and 13, so the row is met, with the worst gated-clock edge at the flops
at 0.085 ns (20 to 80%). Each seed took 1292 to 1338 s, most of it the 6.0 us SAR transient, which is still above an
aim of 12 minutes a seed. The seeds run side by side, and the whole CI run took 33 minutes on 8 cores.

The discriminator bench (`signoff sim signoff/leopix.toml discriminator --corner C`, the pixel without its logic)
gives the offset of the 0.6 fC test pulse against the DC threshold at code 16, the LSB and the first-stage pole. It
is not part of `signoff run`, because no row uses its figures.

| Figure | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|
| pulse minus DC threshold (LSB) | 0.35 | 0.48 | -0.03 |
| LSB at the pair (mV) | 3.11 | 2.68 | 3.71 |
| first-stage pole (ns) | 3.9 | 4.6 | 3.4 |

## Mismatch

`make mc SEEDS=20` runs the pixel without its trim logic at tt_1v80_27c on 20 fixed mismatch seeds
(`signoff sim signoff/leopix.toml mc --samples 20`, then `leopix/mc_summary.py` over the runs). VTH is calibrated
once on the pixel without mismatch, until a 0.6 fC hit at code 16 just fires (0.9412 V), and held for every seed, so
each seed keeps its own offset. A seed's threshold is the DC level at the discriminator input, above the VSF
baseline, at which its discriminator flips at code 16 with VTH held, divided by that seed's charge gain (the VSF
peak over its baseline for a 2 fC hit, as the pixel bench measures it). The trim range is 31 LSB of the pixel
without mismatch, with the LSB taken from its flips at codes 15, 16 and 17 and converted by its charge gain.

The figures below come from the schematic netlists, in one run of `make mc SEEDS=20` on commit 9771f3a on
2026-12-23. The 20 seeds took 833 s on two cores (55 to 99 s each). An earlier run on e5a8777, which did not yet
print VTHF, gave the same figures for every seed.

| Seed | Threshold at code 16 (fC) | Charge gain (mV/fC) | VSF baseline (mV) | VCSA baseline (mV) |
|---|---|---|---|---|
| 1 | 0.2075 | 61.84 | 370.75 | 901.13 |
| 2 | 0.7049 | 60.64 | 357.48 | 898.69 |
| 3 | 0.4616 | 61.15 | 358.69 | 891.55 |
| 4 | 0.6212 | 61.17 | 376.64 | 896.55 |
| 5 | 0.4094 | 61.00 | 378.39 | 903.94 |
| 6 | 0.5199 | 61.56 | 372.59 | 907.64 |
| 7 | 0.1287 | 61.36 | 373.65 | 911.51 |
| 8 | 0.4602 | 60.80 | 356.35 | 885.31 |
| 9 | 0.7771 | 61.25 | 369.04 | 904.81 |
| 10 | 0.7534 | 61.45 | 355.74 | 885.28 |
| 11 | 0.4974 | 61.94 | 376.46 | 899.81 |
| 12 | 0.8699 | 61.00 | 373.75 | 912.93 |
| 13 | 0.4160 | 61.28 | 380.99 | 904.43 |
| 14 | 0.4557 | 62.13 | 372.02 | 904.24 |
| 15 | 0.2088 | 60.85 | 368.92 | 908.05 |
| 16 | 0.2358 | 61.60 | 377.87 | 910.91 |
| 17 | 0.2647 | 61.72 | 372.25 | 906.83 |
| 18 | 0.4441 | 61.04 | 385.06 | 913.24 |
| 19 | 0.6528 | 60.78 | 350.63 | 885.48 |
| 20 | 0.5581 | 60.79 | 371.62 | 906.96 |

| Figure | Value |
|---|---|
| threshold at code 16 without mismatch (fC) | 0.547 |
| untrimmed threshold, mean of the seeds (fC) | 0.482 |
| untrimmed threshold, sigma (fC) | 0.207 (12.6 mV at the pair) |
| farthest seed from the threshold without mismatch | seed 7, 0.129 fC, 8.2 LSB below |
| highest seed | seed 12, 0.870 fC |
| charge gain, mean and sigma (mV/fC) | 61.27, 0.43 |
| VSF baseline, mean and sigma (mV) | 369.9, 9.36 |
| VCSA baseline, mean and sigma (mV) | 902.0, 9.01 |
| LSB without mismatch | 3.105 mV, 0.0508 fC |
| trim range, 31 LSB (fC) | 1.574 |
| plus and minus 4.8 sigma over the trim range | 126% |

Sigma is the sample standard deviation over the 20 seeds. With the LSB of the pixel without mismatch, every seed
still lies within reach of code 16, which can lower the threshold by 15 LSB and raise it by 16. The spread is well
above the 8 mV at the pair (0.12 fC) that the trim range was sized for, so the range does not cover plus and minus
4.8 sigma (see the design failures). The threshold without mismatch reads 0.547 fC rather than 0.6 fC, because the
gain at 0.6 fC is lower than at 2 fC (58.2 against 61.2 mV/fC in the same run's calibration) and the 0.6 fC pulse
stands 0.47 LSB above the DC threshold. The summary also splits the spread by where it enters. VSF moves with the
CSA baseline (9.4 and 9.0 mV sigma), VTHF at the held VTH moves by 5.6 mV, and what is left at the pair, the
discriminator and the DAC once both follower outputs are known moves by 10.8 mV.

## Use

On a fresh machine with the tools below on PATH, the first command runs the whole pixel at typical (a 2 fC hit
from the sensor model to the discriminator edge; it prints the edge time, the charge gain and the threshold VTH it
calibrated), and the second installs the Python test packages and runs everything that CI runs:

```
make typ
bash .ci/run
```

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice, xschem,
Yosys, Icarus Verilog and the SKY130 kit under `PDK_ROOT`. `make check` ends with `signoff run signoff/leopix.toml`,
whose last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list.

| Target | What it does |
|---|---|
| `make netlists` | netlists the leaf schematics with xschem and synthesises the trim logic to `sky130_fd_sc_hd`, both into `build/netlist` |
| `make typ` | the pixel bench at tt_1v80_27c |
| `make corners` | the pixel bench at every corner |
| `make trim CODE_TARGET=0.6fC` | the transistor trim search on two mismatch seeds; prints `sar_code` and the DC best code |
| `make mc SEEDS=20` | the pixel at tt_1v80_27c over fixed mismatch seeds: untrimmed threshold, charge gain and baselines per seed, and their spread |
| `make test` | the Python unit tests and the trim logic's own RTL test in Icarus |
| `make check` | everything CI runs |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (see the Crossings document), about 45 minutes on two cores |
| `make layout` | draws the core with Magic into `build/layout` (`make layout-png` remakes `doc/core_layout.png`) |
| `make pex` | extracts the core and runs its noise bench at every corner, schematic and extracted side by side |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: csa, krummenacher, disc_input, discriminator, dac5, inject, bias |
| `spice/` | the levels above them: core (CSA, Krummenacher, discriminator input), pixel, and the pixel without its trim logic |
| `rtl/` | the trim logic and its synthesis script |
| `layout/` | the Magic script that draws the core |
| `tools/` | the gate-netlist to SPICE converter, the core flattener, the layout picture and the extraction comparison |
| `benches/` | ngspice decks, one for each transistor row, the discriminator and trial timing decks, and the shared pixel drive |
| `leopix/` | the trim command, which the trim bench runs, the mismatch command and summary behind `make mc`, and the crossing runs' script |
| `signoff/` | the sign-off configurations of the pixel and of the drawn core, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, which CI does not run |
| `doc/` | the design review, the design failures, the crossings, the extraction results and the core's layout picture |

## Notes on the benches

Every pixel bench drives each pin through a source impedance (1 kOhm on signal pins, 1 Ohm on supplies), loads
HIT with a `sky130_fd_sc_hd__inv_1`, and runs the 40 MHz clock into the trim logic, which stays clock-gated unless it
searches. The logic stays as transistors where it acts or is loaded (pixel, ripple, power and the trim search).
The noise, tot, leakage, start-up, discriminator and mismatch decks use the pixel without its trim logic
(`spice/pixel_analog.spice`), which takes CODE from the pins' source impedance, and the trial timing deck wires the
analog blocks alone. Benches that need a threshold first
bisect VTH in seven steps until a 0.6 fC hit at code 16 just fires (`benches/calibrate.spice`), as a tester sets
the global threshold. The start-up bench holds the clock low, because the logic sits in reset through the ramp.

The noise bench checks its operating point against its own transient before the hit (VCSA, VSF, IN and the
input device's current) and stops with an error when they differ. From zero the operating point needs gmin
stepping. A first guess on VCSA and IN lets it converge directly at tt_1v80_27c and ff_1v98_70c, but not at
ss_1v62_0c, where it still comes from gmin stepping. Its report (`post.log` of each run) names the five largest
noise contributors.

The trim command (`leopix/trim.py`) calibrates VTH once on the pixel without mismatch and holds it for the seeded
run, so each seed keeps its own offset. The SAR then runs on the whole pixel with the logic as transistors under
Gear integration with a truncation error tolerance of 2, device bypass and a 5 ns step bound, for as long as the
trial timing in `rtl/trim_sar.sv` needs (5.8 us today). The command prints the worst 20 to 80% edge of the gated
clock at the flops (`clock_slew_ns`), and stops with an error unless every INJ pulse sits within 2 ns of the RTL's
trial timing (`injection_error_ns`), so a phase counter that skips a count fails the seed. The DC sweeps of all 32 codes run on the same seed with the logic's instance left out
and its outputs held by sources. That instance is the last in the pixel, so the analog blocks draw the same mismatch,
which the command checks on three operating-point voltages before it sweeps. The best code is the one whose DC
threshold lies nearest the height of the SAR's own test pulse.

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
ff_1v98_70c (103 ns) and a recovery of 543 ns at ss_1v62_0c. The figures above are from the present netlists.

The benches with the logic (pixel, ripple, power and the SAR transient) use ngspice's KLU solver, which takes the
whole pixel's operating point in 1.8 s instead of 8.6 s. KLU had lost that operating point at ss_1v62_0c before
the start-up repair (see the design failures), and converges there now.
