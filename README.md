# leopix

leopix is one pixel of a hybrid pixel-detector readout chip in SKY130 at 1.8 V (1.62 to 1.98 V, 0 to 70 C). A
charge-sensitive amplifier with Krummenacher feedback integrates hits of 1 to 10 fC from a 100 fF sensor, a
two-stage leading-edge discriminator with a Schmitt output stage fires on them, and a 5-bit current DAC trims the
threshold of each pixel. A small SystemVerilog block runs the production trim as a successive-approximation search,
and is simulated as standard-cell transistors in every bench of the whole pixel.

Sixteen such pixels form a column at a 130 um pitch. The column's foot holds one bias master, which sends a current
to each pixel, a PLL that locks a replica ring to 640 MHz, a 12-bit Gray time stamp and a data-driven readout. Each
pixel adds a gated ring oscillator and its TDC logic, which give the hit's time of arrival to 1.5625 ns and its time
over threshold in clock cycles. The column is a first cut at typical.

```
 IN ──┬──────────[csa]── VCSA ──[SF]── VSF ─┐
      │  Cf            │                    ├─[disc_input]─[discriminator]── HIT ──┐
      ├──[krummenacher]┘ VREF  VTH─[RC]─[SF]┘        ▲ steered current           │
      └──[inject]◄── VCALH, VCALL, INJ          [dac5]◄── CODE[4:0] ──[trim_sar]◄┘
 IREF ──[bias]── every bias voltage
```

```
                 column foot                                    pixel k (of 16)
 IREF ─[col_bias]── one current a pixel ───────────────┬──────► pixel bias diodes ── analog pixel ── HIT
 CLK ──[col_pll]── VCTRL (ring at 640 MHz) ────────────┼──────► [gro] ◄── RUN ◄── hit flop ◄────────┘
 CLK ──[gray]── TS[11:0], steps on CLK's falling edge ──┼──────► [pixel_tdc]: hit flop, ToA, fToA, ToT
        [col_readout] ◄── FLAG[15:0], DATA[22:0] ◄──────┴────── the selected pixel drives the bus
        └─► SOUT, DVALID
```

The core (the CSA, its Krummenacher network with the K pre-charge, and the discriminator input pair) is drawn in
Magic (`layout/core.tcl`) and extracted, and every pixel bench simulates that extracted core with the other blocks
as schematics (junction areas and estimated wire loads). The trim and TDC logic are the kit's standard-cell
netlists, which carry no junction areas and no wiring. The stability bench alone wires the leaf schematics of the
core itself, because it breaks the loop at VCSA. The sensor must return to the pixel's own VSSA (see the
datasheet's integration section).

## Results

Figures from one whole CI run in a fresh clone with an empty HOME (`CI=true bash .ci/run` on commit 6954dbf, 8
cores), which ran `signoff run` on `signoff/leopix.toml`, `signoff/leopix_core.toml` and `signoff/column.toml` side
by side. The core and the column ended SIGNOFF PASS. The pixel ended SIGNOFF FAIL on one item alone: every row was
met, but the planted fault that leaves INJ high after CFG_LOAD could not be judged, because the logic bench's
transient of model pixels stopped with "timestep too small" on a model pixel's first stage under the Gear
integration that this commit brought in for the spread bench (see the design failures and the pending list). So
that CI run is not green. What stays open is on the project's own part of the pending list (`signoff/pending`): the ENC stretch
figure, the trim range, the test pulse at the passive crossings, the model's HIT edge and the trim seeds' run time.
A later whole CI run the same way, on commit 9ee8efd after the inverter after X moved to VDDA, took 71 min 3 s on
8 cores. The pixel met all 30 of its rows, the two with the supplies split among them, and ended SIGNOFF OPEN on
that planted fault alone, which stops the same way and stays on the pending list. The core and the column ended
SIGNOFF PASS, so `.ci/run` passed. Its trim seeds ended at codes 13, 15, 16, 8 and 15 against DC best codes of 13,
16, 17, 9 and 15, as before, and took 2251 to 2348 s each.
The limits are the specification's; rows marked own are the project's own rows, judged in the same run. Rows marked
extracted come from benches that simulate the extracted core with the other blocks as schematics. The phase margin
comes from the leaf schematics of the core. Rows marked model come from the Verilog-A model with its parameters
taken at the same corner from block runs of the extracted pixel.

| Row | Limit | Source | tt_1v80_27c | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|---|
| 2 fC hit gives one HIT edge | 1 | extracted | 1 | 1 | 1 |
| HIT edge after a 2 fC hit (ns) |  | extracted | 32.9 | 32.1 | 32.6 |
| charge gain at 2 fC (mV/fC) | 50 to 90 | extracted | 64.1 | 55.3 | 75.0 |
| ENC, no leakage (e rms) | 200 (stretch 120) | extracted | 161.3 | 156.7 | 173.0 |
| ToT monotonic, 1 to 8 fC | yes | extracted | yes | yes | yes |
| ToT at 8 fC (us) | 2 | extracted | 0.67 | 0.76 | 0.61 |
| time walk 1.5 to 8 fC (ns) | stretch 10 | extracted | 8.6 | 7.9 | 9.6 |
| baseline shift, 2 nA at 70 C (mV) | 25 | extracted | 0.072 | 0.077 | 0.067 |
| false hits with 30 mV supply ripple | 0 | extracted | 0 | 0 | 0 |
| power, idle with the clock running, ring and TDC logic included (uW) | 30 | extracted | 29.5 |  |  |
| phase margin of the CSA loop (deg) | 60 | schematic | 68.4 | 71.9 | 64.0 |
| start-up settling (us) | 100 | extracted | 33.1 | 34.5 | 36.3 |
| Krummenacher tail headroom after start-up (V) |  | extracted | 0.54 | 0.22 | 0.89 |
| VTH calibrated for 0.6 fC at code 16 (V) |  | extracted | 0.946 | 0.938 | 0.955 |
| VSF sag 2 us after a 10 fC hit (mV) | 6 (own) | extracted | 4.49 | 4.37 | 4.94 |
| 0.8 fC hit 2 us after a 10 fC hit fires | yes (own) | extracted | yes | yes | yes |
| HIT peak on the 0.50 to 0.80 fC sweep, lowest (share of VDDD) | 0.9 (own) | extracted | 1.024 | 1.027 | 1.023 |
| HIT width on that sweep, narrowest (ns) | 2 (own) | extracted | 26.0 | 24.9 | 18.9 |
| test pulse against the DC threshold at code 16, read where X crosses half VDDA (LSB) | -0.5 to 0.5 (own) | extracted | 0.11 | 0.39 | -0.38 |
| VSF against VTHF after a 20 mV step on VSSA or VDDA, worst (mV) |  | extracted | 6.1 | 6.3 | 6.7 |
| false hits with those steps | 0 (own) | extracted | 0 | 0 | 0 |
| HIT pulses for 2 and 8 fC, VDDA 1.62 V, VDDD 1.98 V, VTH set at 1.8 V | 2 (own) | extracted | 2 | 2 | 2 |
| ToT at 8 fC there (us) | 2 (own) | extracted | 0.670 | 0.753 | 0.621 |
| trim search against the DC best code (LSB), five seeds | 1 | extracted | 0, 1, 1, 1, 0 |  |  |
| model peak at 2 fC against the transistors (%) | 5 | model | 0.17 | 0.35 | 0.40 |
| model HIT edge against the transistors, 1.5 to 8 fC (ns) | aim 1 | model | 3.0 | 2.8 | 3.2 |
| threshold sigma before trim, 200 pixels (fC) |  | model | 0.198 | 0.216 | 0.183 |
| threshold sigma after trim, 200 pixels (fC) | 0.03 | model | 0.0205 | 0.0190 | 0.0198 |
| logic bench around the model: failures, of checks | 0, at least 32 | RTL and model | 0 of 76 | | |
| outputs unknown after reset | 0 | RTL and gates | 0 of 76,438 samples | | |
| setup and hold slack at the slow and fast corners, 5% derate (ns) | 0 | routed | 12.65 (setup), 0.114 (hold) | | |
| detailed-route violations | 0 | routed | 0 | | |

The two rows with VDDA at 1.62 V and VDDD at 1.98 V come from the supply_split bench (`signoff sim
signoff/leopix.toml supply_split --corner C` on commit 4e2d53f), whose rows CI judges at ff_1v98_70c alone; the
CI run of 9ee8efd gave the same two pulses and 0.621 us there.

The trim search ran on five mismatch seeds at tt_1v80_27c. The SAR on the whole pixel ended at codes 13, 15, 16, 8
and 15 against DC best codes of 13, 16, 17, 9 and 15, with every INJ pulse within 0.02 ns of the RTL's trial timing
and no code bit changing away from a decision edge. Each seed took 1728 to 1777 s, against an aim of 12 minutes.
The whole CI took 54 min 59 s on 8 cores (the pixel's spec rows 2180 s, its faults 1071 s), against the 30 minutes
it aims at, and the five trim seeds, which run side by side, set most of it. It was not measured on two cores after
these changes. The run folders of the CI of 13518aa added up to about 11,800 s of one core for the pixel's spec rows
alone, and the column's configuration adds about 40 minutes of one core (its pll bench twice, the foot bench), so on two cores it would
take well over the 90 minutes we aim at there; this is on the pending list. `make typ` as the first command in another fresh clone
with an empty HOME took 2 min 33 s (commit 6af25ab).

In that run the pixel configuration's planted faults of the IREF diode with one finger and of the DAC reference
mirror at half its length were caught by the power row and the threshold spread. CFG_LOAD leaving INJ high was not
judged, as said above; in the CI run of 13518aa the logic bench caught it. The core's own configuration gives DRC clean in Magic and KLayout, an LVS match, a core area of 9664.6 um2,
and the planted layout fault (the Krummenacher well on VDDA) caught by LVS.

### Column

The column's rows are the project's own, judged at tt_1v80_27c alone by `signoff run signoff/column.toml` in the
same CI run, which ended SIGNOFF PASS. Every block is a schematic or synthesised logic as transistors, the
pixel's core included. The tdc and column benches are too long for CI and ran by hand through their own
configurations. Their rows are met but are not judged in CI, so they stand on the pending list.

| Row | Limit | Source | tt_1v80_27c |
|---|---|---|---|
| PLL lock from power-up (us) | 20 (own) | schematic | 4.65 |
| replica ring at lock (MHz) | 640 within 0.5% (own) | schematic | 640.03 |
| a pixel's ring on the locked VCTRL (ns) | 1.5625 within 5% (own) | schematic | 1.548 |
| PLL power, counted apart (uW) | 200 (own) | schematic | 128.9 |
| stopped ring's current (nA) | 5 (own) | schematic | 0.98 |
| pixel currents up the column, worst deviation (%) | 2 (own) | extracted | 0.033 |
| readout of 16 pixels at gate level: failures, of checks | 0, at least 100,000 (own) | gates | 0 of 182,033 |
| column logic outputs unknown after reset | 0 (own) | RTL and gates | 0 |
| foot on transistors: bits at SOUT wrong, DVALID cycles, words | 0, 27, 1 (own) | schematic | 0, 27, 1 |
| fToA code edges in a cycle | 16 (own) | schematic, `make tdc` | 17 |
| fToA bin width, mean (ns) | 1.5625 within 5% (own) | schematic, `make tdc` | 1.545 |
| DNL, INL (bins) | 0.5, 1 (own) | schematic, `make tdc` | 0.017, 0.041 |
| hits 50 ps either side of a CLK edge read wrong | 0 (own) | schematic, `make tdc` | 0 |
| HIT pulses after 2 fC in pixel 8, in pixels 7 and 9 | 1, 0 (own) | schematic, `make column` | 1, 0 and 0 |
| word at SOUT for that hit read wrong | 0 (own) | schematic, `make column` | 0 |

The pixel's power row above now holds its ring and TDC logic, with the Gray bus running from the foot. Its logic
cells carry no junction areas and no wiring, so the logic's share on VDDD is lower than drawn cells will draw, and
the figure's distance below 30 uW is no margin for the drawn column pixel. The power bench on commit 4e2d53f gives
29.466 uW. The foot
itself draws 76.0 uW idle and 16.0 pJ a readout (foot bench), and the PLL 128.9 uW, both counted apart. The column's
planted faults were caught in that run: the PLL's replica with seven stages by the pixel's ring period at lock
(1.119 ns), and the Gray counter stepped on CLK's rising edge by the readout bench (28,788 failures).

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
`signoff/leopix.toml` (the whole pixel), on `signoff/leopix_core.toml` (the drawn core: DRC, LVS and the ENC row
on its extraction) and on `signoff/column.toml` (the column's own rows at typical). The tdc bench (`make tdc`) and
the column bench (`make column`) run for too long for CI and are run by hand, with their figures recorded below. The last line of each is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The make targets, the benches and the layout of the repository are described in the verification document.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | the pixel for its users: pins, operating conditions, performance, integration, the trim procedure, the model, the drawn core and the column |
| `doc/verification.rst` | what every bench and command drives and measures, the make targets and where things are |
| `doc/mismatch.rst` | the untrimmed threshold over mismatch seeds (`make mc`) |
| `doc/crossings.rst` | each block's shortest bench at the crossings of the ranges, outside CI |
| `doc/pex.rst` | the noise bench on the schematic and on the extracted core |
| `doc/design_review.rst` | the cases the reviews worked through, their fixes and what covers them |
| `doc/failures.rst` | each design failure met, with its cause and fix |
| `doc/column_pll.rst` | the column's PLL and the pixel's gated ring: design, loop calculation, the pll bench and the tdc bench |
| `signoff/pending` | what is not met yet, with its best figure; every CI run prints it |
