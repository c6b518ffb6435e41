# leopix

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A
charge-sensitive amplifier with Krummenacher feedback integrates hits of 1 to 10 fC from a 100 fF sensor, a
two-stage leading-edge discriminator with a Schmitt output stage fires on them, and a 5-bit current DAC trims the
threshold of each pixel. A small SystemVerilog block runs the production trim as a successive-approximation search,
and is simulated as standard-cell transistors in every bench of the whole pixel.

```
 IN ──┬──────────[csa]── VCSA ──[SF]── VSF ─┐
      │  Cf            │                    ├─[disc_input]─[discriminator]── HIT ──┐
      ├──[krummenacher]┘ VREF  VTH─[RC]─[SF]┘        ▲ steered current           │
      └──[inject]◄── VCALH, VCALL, INJ          [dac5]◄── CODE[4:0] ──[trim_sar]◄┘
 IREF ──[bias]── every bias voltage
```

The core (the CSA, its Krummenacher network with the K pre-charge, and the discriminator input pair) is drawn in
Magic (`layout/core.tcl`) and extracted, and every pixel bench simulates that extracted core with the other blocks
as schematics (junction areas and estimated wire loads). The stability bench alone wires the leaf schematics of the
core itself, because it breaks the loop at VCSA. The sensor must return to the pixel's own VSSA (see the
datasheet's integration section).

## Results

RESULTS_TEXT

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

RESULTS_AFTER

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
`PDK_ROOT`. The Python commands need numpy and scipy, which `.ci/run` installs, and `make plots` needs matplotlib.
`make check` ends with `signoff run` on
`signoff/leopix.toml` (the whole pixel) and on `signoff/leopix_core.toml` (the drawn core: DRC, LVS and the ENC row
on its extraction). The last line of each is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The make targets, the benches and the layout of the repository are described in the verification document.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the pixel for its users: pins, operating conditions, performance, integration, the trim procedure, the model and the drawn core |
| `doc/verification.rst` | what every bench and command drives and measures, the make targets and where things are |
| `doc/mismatch.rst` | the untrimmed threshold over mismatch seeds (`make mc`) |
| `doc/crossings.rst` | each block's shortest bench at the crossings of the ranges, outside CI |
| `doc/pex.rst` | the noise bench on the schematic and on the extracted core |
| `doc/design_review.rst` | the cases the reviews worked through, their fixes and what covers them |
| `doc/failures.rst` | each design failure met, with its cause and fix |
| `signoff/pending` | what is not met yet, with its best figure; every CI run prints it |
