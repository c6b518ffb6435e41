# leopix

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A
charge-sensitive amplifier with Krummenacher feedback integrates hits of 1 to 10 fC from a 100 fF sensor, a
two-stage leading-edge discriminator fires on them, and a 5-bit current DAC trims the threshold of each pixel. A
small SystemVerilog block runs the production trim as a successive-approximation search, and is simulated as
standard-cell transistors in every pixel bench.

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

Figures from `signoff sim signoff/leopix.toml BENCH --corner C`, one bench at one corner, on the schematic. The
limits are the specification's. Rows that are still open are listed in `signoff/pending`.

| Row | Limit | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| 2 fC hit gives one HIT edge | 1 | 1 | pending run | 1 |
| charge gain at 2 fC (mV/fC) | 50 to 90 | 61.4 | pending run | 73.6 |
| ENC, no leakage (e rms) | 200 (stretch 120) | 177 | pending run | pending run |
| ToT monotonic, 1 to 8 fC | yes | yes | pending run | pending run |
| ToT at 8 fC (us) | 2 | 0.68 | pending run | pending run |
| time walk 1.5 to 8 fC (ns) | stretch 10 | 24 | pending run | pending run |
| baseline shift, 2 nA at 70 C (mV) | 25 | 0.12 | 0.12 | 0.11 |
| false hits with 30 mV supply ripple | 0 | 0 | pending run | pending run |
| power, idle with the clock running (uW) | 30 | 18.3 | | |
| phase margin of the CSA loop (deg) | 60 | 73.8 | 74.3 | 73.3 |
| start-up settling (us) | 100 | 68.6 | fails to simulate | 54.6 |
| trim search against the DC best code (LSB) | 1 | pending run | | |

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
HIT with a `sky130_fd_sc_hd__inv_1`, and runs the 40 MHz clock into the trim logic. Benches that need a threshold
first bisect VTH until a 0.6 fC hit at code 16 just fires (`benches/calibrate.spice`). The trim command does that
once on the pixel without mismatch and holds VTH for the seeded search. ngspice's KLU solver is not used, because
it lost the operating point at ss_1v62_0c.
