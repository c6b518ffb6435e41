Column PLL and the pixel's ring
===============================

Every pixel measures the fine part of its hit time with a gated ring oscillator (``gro``) of its own, which runs
from the hit to the next CLK rising edge and clocks the fToA counter. The rings have no reference of their own: a
charge-pump PLL at the column's foot (``col_pll``) locks a replica of the same ring to 16 times CLK, 640 MHz, and
sends its control voltage VCTRL up the column, where each pixel takes it through a small RC filter
(``vctrl_filter``). All of it runs on VDDD and VSSD.

The ring
--------

The ring is a NAND followed by four inverters, each starved at its NMOS foot by a 0.6/1 um NMOS whose gate is
VCTRL. The NAND's second input is RUN. With RUN low the NAND's output is held high, so the ring rests with every
node at a rail (RING high) and draws leakage only. There is no bias branch, because only the NMOS side is
starved, so nothing needs to be switched off with RUN. RING is N5 through two inverters, so it rises a whole
period after RUN and once a period after that. The PMOS side is not starved, so the ring's duty cycle is far from
half, which the counter's flop does not mind.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDDD, VSSD
     - supply
     - the digital supply and ground
   * - VCTRL
     - in
     - the starving gates, from the pixel's filter (or the loop filter in the replica)
   * - RUN
     - in
     - high runs the ring, low stops it with RING high
   * - RING
     - out
     - buffered ring output, loaded by one dfrtp_1 clock pin (the fToA counter's first flop)

The ring's period against VCTRL, from the gro bench on the schematic at tt_1v80_27c (commit 3ab8c12), with RING
clocking a toggling dfrtp_1:

.. list-table::
   :header-rows: 1

   * - VCTRL (V)
     - 0.8
     - 0.9
     - 1.0
     - 1.1
     - 1.2
     - 1.4
   * - period (ns)
     - 2.772
     - 2.000
     - 1.429
     - 1.125
     - 0.954
     - 0.799

A sweep of the same schematic in a plain ngspice deck gave 1.5625 ns near VCTRL = 1.12 V at ss_1v62_0c (1.625 ns at
1.10 V, 1.494 ns at 1.15 V) and near 0.93 V at ff_1v98_70c (before the starving NMOS grew from 0.5 to 0.6 um, which
moves both down by about 20 mV). The ring stopped draws 0.1 to 1 nA.

The PLL
-------

``spice/col_pll.spice`` wires kit standard cells as transistors around three leaf schematics:

* a reference buffer (buf_1) on CLK;
* a phase-frequency detector of two dfrtp_1 flops with D high, reset together through nand2_1 and buf_1, so that UP
  and DN overlap by a few hundred ps at every edge and the detector has no dead zone;
* the charge pump (``charge_pump``), which mirrors 5 uA from its IREF pin into a switched source and sink;
* the loop filter (``pll_filter``): 21 kOhm of res_generic_po in series with 12.9 pF of MIM, and 0.3 pF across;
* the replica ring with RUN tied high;
* a divider by 16, a ripple chain of four toggling dfrtp_1, whose first flop is the same load on RING as a pixel's
  fToA counter.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDDD, VSSD
     - supply
     - the digital supply and ground
   * - CLK
     - in
     - the 40 MHz reference
   * - IREF
     - in
     - 5 uA reference current for the charge pump, into the pump's NMOS diode
   * - VCTRL
     - out
     - the control voltage, up the column to every pixel's filter
   * - DIV
     - out
     - the divided replica clock, for the bench

The pixels' filters
-------------------

Each pixel takes VCTRL through 100 kOhm of res_generic_po to a 5 x 5 um MIM (53 fF) at its ring, a corner near
20 MHz with the ring's own starving gates. The filter keeps one pixel's running ring from disturbing the others. It
is small on purpose: at the loop's crossover the sixteen filters (behind 6 kOhm in parallel) and the column's wire
act as 1.6 pF more on VCTRL, and a larger capacitor per pixel would have to be matched by a larger loop filter.

Loop bandwidth and phase margin
-------------------------------

By hand, with Icp = 5 uA, Kvco = 2 pi x 2.0 GHz/V (the ring's slope between 0.9 and 1.0 V above), N = 16,
R = 21.1 kOhm, C1 = 12.9 pF and C2 = 1.9 pF (0.3 pF in the filter, 0.3 pF of column wire and 16 x 82 fF of pixel
filters and ring gates), the open loop is

    L(s) = Icp Kvco / (2 pi N) x (1 + s R C1) / (s^2 (C1 + C2) (1 + s R Cs)), with Cs = C1 C2 / (C1 + C2).

The zero sits at 1 / (2 pi R C1) = 0.58 MHz and the pole at 1 / (2 pi R Cs) = 4.5 MHz. The loop crosses unity gain
at 1.8 MHz, a 22nd of the reference, with a phase margin of atan(1.8 / 0.58) - atan(1.8 / 4.5) = 50 degrees. The
pll bench shows VCTRL settling without ringing after frequency acquisition.

The pll bench
-------------

``benches/pll.sp`` ramps VDDD from zero over 1 us through 1 Ohm, ramps the pump's reference current with it from
VDDD through 1 GOhm, and starts the 40 MHz clock (1 ns edges through 1 kOhm) once the supply is up. VCTRL carries the
column's load: 300 fF of wire and sixteen pixel filters, the last with a whole ring and the other fifteen with
their rings' starving gates as 26 fF each (fifteen more rings would triple the run time). The last pixel's ring sits
on a supply of its own, clocks a toggling dfrtp_1 as the fToA counter's first flop, and is started at 6.9 us, after
lock. One 7 us transient runs from power-up. The deck finds every rising edge of DIV and calls the loop locked from the first edge after which
every DIV period, to the end of the window, lies within 0.5% of 25 ns (16 ring periods of 1.5625 ns), which must
hold for 1.5 us at least. The replica's frequency is taken from the last 40 DIV periods, the ripple as the peak to
peak of VCTRL over the 100 ns before the pixel's ring starts, the pixel's ring period as the mean of 16 periods from
its second rising edge, and the power as the average supply power over the last 1 us, the pump's
reference current included.

Figures from ``signoff sim signoff/column.toml pll --corner tt_1v80_27c`` on the netlists of commit 1999e21 with the
deck as committed after it, schematic, 7 min 53 s of one core on a loaded machine (3 min 47 s without the pixel's
ring on an idle one):

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt_1v80_27c
   * - lock time from power-up (us)
     - 20 at most
     - 4.65
   * - replica frequency at lock (MHz)
     - 640 within 0.5%
     - 640.03
   * - the last pixel's ring period at lock (ns)
     - 1.5625 within 5%
     - 1.548
   * - power at lock (uW)
     - 200 at most
     - 128.9
   * - VCTRL at lock (V)
     -
     - 0.971
   * - VCTRL ripple, peak to peak, at the loop filter (mV)
     -
     - 7.9
   * - VCTRL ripple, peak to peak, at the last pixel's stopped ring (mV)
     -
     - 0.41
   * - the same while that ring runs (mV)
     -
     - 19.5

The ripple at the loop filter is the pump's switching at every reference edge, which C2 and each pixel's filter
smooth; at the pixel's ring 0.4 mV moves the ring's frequency by about 0.1%. A running ring kicks its own filtered
VCTRL through the starving gates' overlap capacitance by about 20 mV peak to peak, which the filter keeps from the
line. The pixel's ring runs 0.9% slower than the replica, with the kick included; we have not yet split that 0.9%
among the kick, the ring's first cycles after RUN and the two rings' loads. Lock comes mainly from the slew of
VCTRL at 5 uA into 14.8 pF, about 0.34 V/us from the moment the clock starts.

The tdc bench
-------------

The tdc bench (``leopix/tdc.py``, run by ``make tdc`` through its own configuration ``signoff/column_tdc.toml``)
puts one pixel's VCTRL filter, ring and pixel_tdc on the locked PLL, all as transistors, with TS from the Gray
counter (``gray`` alone, synthesised like the rest of the column's logic) and HIT from the discriminator cell, whose
first-stage currents swap sides at the hit time with 1 ns edges. TS and the data bus carry estimated wire loads,
and HIT also drives one inv_1 for the trim logic.

The PLL is locked once, from VCTRL at 0.97 V, for 3 us, and the bench checks that the last DIV periods are 25 ns
within 0.5%. The last point of that run (every node of col_pll and of the column's VCTRL line, the flops' inner
nodes included) becomes ``.ic`` lines, and every hit run starts from them at the same clock phase, with the pixel's
logic reset from its own operating point. Each hit is one transient of 36 ns that ends 3 ns after the deciding CLK
edge, where the bench reads fToA from the counter's flops.

* A probe hit gives the discriminator's delay and the deciding edge's time.
* A hit 0.15 ns after the first CLK edge runs the ring for a whole cycle. RING rests high and rises a whole period
  after RUN, so the cycle holds 16 rising edges, and the ring's period is their mean spacing over 15 periods.
* A grid of 16 more hits, one period apart, brackets every code step, and each step is then found by scipy's
  bisection on the hit time, bounded to six halvings (about 24 ps), as the architecture's benches table says. Its
  10 ps would take a seventh halving on each edge, 16 more transients.
* Every read also takes RUN. A hit that comes too close to the deciding edge for the hit flop to reach the decision
  flop waits for the next edge, and its ring still runs when the code is read. The grid's last hit, 0.15 ns before
  the edge, is such a hit. The cycle's last step, the wrap, is bisected on whether a hit is decided at this edge, and
  a code step between the last decided grid hit and the wrap is bisected too.
* From the code edges (HIT's crossing, the discriminator's delay added) come the bin widths, their mean and worst,
  DNL against the mean width and INL against the least-squares line through the edges, both in bins. The bins at
  the two ends of the cycle share what is left of 25 ns after the whole periods, so they are left out of these, and
  the last one (from the last code edge to the wrap) is printed on its own.
* The fixed offset of the hit time ToA x 25 ns - fToA x T_ring comes from the edges. Two hits 50 ps before and after
  the deciding edge are read on the data bus with SEL, and a read counts as wrong when its hit time lies more than a
  period from HIT's crossing.

The measurements (``leopix/tdc.py``) have their own tests in ``tests/test_tdc.py``.

Figures from ``signoff sim signoff/column_tdc.toml tdc --corner tt_1v80_27c`` (``make tdc`` with TDC_JOBS=4) on
commit 2d414e3, schematic, 157 transients in 46 min 15 s, 141 min of one core:

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - tt_1v80_27c
   * - ring period, free-running over 15 periods (ns)
     -
     - 1.5437
   * - code edges in one CLK cycle, the wrap included
     - 16 at least
     - 17
   * - bin width, mean of the 15 whole bins (ns)
     - 1.5625 within 5%
     - 1.5454
   * - bin width, worst (ns)
     -
     - 1.5196
   * - DNL (bins)
     - 0.5 at most
     - 0.017
   * - INL (bins)
     - 1 at most
     - 0.041
   * - the last bin, code 0, up to the wrap (ns)
     -
     - 0.384
   * - discriminator delay, HIT's crossing after the first stage swaps (ns)
     -
     - 2.42
   * - hits 50 ps before and after the deciding edge read more than a bin off
     - 0
     - 0

A cycle holds codes 16 down to 0. Code 16 begins at the wrap of the cycle before, and code 0 covers the last
0.38 ns before the wrap, where the ring's first rising edge comes after RUN has fallen. The whole bins run 1.1% short
of 1.5625 ns, as the ring does on its own, and the worst is 1.7% short.
