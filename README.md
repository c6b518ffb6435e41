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

This is the first whole pixel: every block is a first-cut schematic, and the core is not drawn yet, so every
figure below comes from the schematic netlists (junction areas and estimated wire loads, no extraction).

## Results

Figures from one whole `signoff run signoff/leopix.toml` in a fresh clone (the CI script, `bash .ci/run`), on the
schematic netlists. The limits are the specification's. Rows that are still open are listed in `signoff/pending`.

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| 2 fC hit gives one HIT edge | 1 | 1 | 1 | 1 |
| HIT edge after a 2 fC hit (ns) | | 22.8 | 23.9 | 23.2 |
| charge gain at 2 fC (mV/fC) | 50 to 90 | 61.4 | 54.1 | 73.5 |
| ENC, no leakage (e rms) | 200 (stretch 120) | 178 | 171 | 188 |
| ToT monotonic, 1 to 8 fC | yes | yes | yes | yes |
| ToT at 8 fC (us) | 2 | 0.65 | 0.72 | 0.61 |
| time walk 1.5 to 8 fC (ns) | stretch 10 | 6.6 | 6.9 | 7.0 |
| baseline shift, 2 nA at 70 C (mV) | 25 | 0.11 | 0.12 | 0.10 |
| false hits with 30 mV supply ripple | 0 | 0 | 0 | 0 |
| power, idle with the clock running (uW) | 30 | 22.5 | | |
| phase margin of the CSA loop (deg) | 60 | 73.7 | 74.5 | 73.0 |
| start-up settling (us) | 100 | 64.2 | not simulated | 50.8 |
| Krummenacher tail headroom after start-up (V) | | 0.54 | not simulated | 0.89 |
| VTH calibrated for 0.6 fC at code 16 (V) | | 0.937 | 0.932 | 0.944 |
| trim search against the DC best code (LSB), five seeds | 1 | 1 and 7; three seeds never finished (1, 1, 1 on seeds 1 to 3 since, see below) | | |
| pulse minus DC threshold at code 16, no mismatch (LSB) | | 1.78 | | |

At ss_1v62_0c the start-up transient stops at its first time point in ngspice (see the design failures), so that
corner has no start-up figure yet. The ENC stretch row is missed at every corner. In that run the transistor trim search
failed: on seed 1 the SAR ended at code 9 against a DC best code of 8, on seed 2 at 24 against 17, and on seeds 3 to
5 TRIM_DONE never rose within the 17 us run. The phase counter skip behind it was numerical (see the design
failures). With the buffered gated clock, the shorter trials and trtol=1, `signoff sim signoff/leopix.toml trim
--corner tt_1v80_27c --samples 3` finished every search on schedule in 6.0 us and gave codes 9, 18 and 15 against
DC best codes of 8, 17 and 14, a worst gated-clock edge of 0.083 ns, and 1180 to 1267 s a seed with four
simulations sharing the machine. Seeds 4 and 5 have not been rerun.

The whole CI run took 47 minutes on 8 cores. Each trim seed took about 32 minutes (1925 to 1945 s, of which the
17 us SAR transient is nearly all), and the five seeds run side by side, so they set the length of CI.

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
| `make test` | the Python unit tests and the trim logic's own RTL test in Icarus |
| `make check` | everything CI runs |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: csa, krummenacher, disc_input, discriminator, dac5, inject, bias |
| `spice/` | the levels above them: core (CSA, Krummenacher, discriminator input) and pixel |
| `rtl/` | the trim logic and its synthesis script |
| `tools/` | the gate-netlist to SPICE converter |
| `benches/` | ngspice decks, one for each transistor row, and the shared pixel drive |
| `leopix/` | the trim command, which the trim bench runs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design failures |

## Notes on the benches

Every pixel bench drives each pin through a source impedance (1 kOhm on signal pins, 1 Ohm on supplies), loads
HIT with a `sky130_fd_sc_hd__inv_1`, and runs the 40 MHz clock into the trim logic, which stays clock-gated unless it
searches. Benches that need a threshold first bisect VTH until a 0.6 fC hit at code 16 just fires
(`benches/calibrate.spice`), as a tester sets the global threshold. The start-up bench holds the clock low, because
the logic sits in reset through the ramp.

The trim command (`leopix/trim.py`) calibrates VTH once on the pixel without mismatch and holds it for the seeded
run, so each seed keeps its own offset. The SAR then runs on the whole pixel with the logic as transistors under
Gear integration with a truncation error tolerance of 1, for as long as the trial timing in `rtl/trim_sar.sv`
needs (6.0 us today), and the command prints the worst 20 to 80% edge of the gated clock at the flops
(`clock_slew_ns`). The DC sweeps of all 32 codes run on the same seed with the logic's instance left out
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
| code step settled to 0.1 LSB (ns) | 31.8 | 30.8 | 103.3 | wait, 8 |
| HIT after INJ, at threshold (ns) | 73.0 | 76.7 | 71.8 | inject, 10 (two go to the synchroniser) |
| HIT after INJ, 3 mV over (ns) | 54.4 | 58.6 | 54.7 | |
| back within 0.25 mV after INJ falls (ns) | 466 | 543 | 375 | recover and wait, 34 |

The decks use ngspice's default sparse solver, because KLU lost the operating point at ss_1v62_0c. Only the SAR
transient, which runs at typical alone, uses KLU, which halves its run time.
