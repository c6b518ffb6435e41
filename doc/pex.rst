Drawn core and its extraction
=============================

The core holds the CSA, its Krummenacher network and the discriminator input pair in one Magic cell, ``core``,
drawn by ``layout/core.tcl`` with the exact device sizes of the three schematics. ``make layout`` runs the script
and writes ``build/layout/core.mag`` and ``core.gds``. ``make layout-png`` draws the picture below from that GDS.

.. image:: core_layout.png

Floor plan
----------

From the bottom up the cell has four MIM capacitors, the VSSA rail with its substrate taps, the NMOS row, two
routing channels, the PMOS row and the VDDA rail with the n-taps of the VDDA well. Every device terminal rises on
metal1 into the channel next to its row, where each net has one metal2 track. Nets that both rows use cross
between the channels on metal3, and so do the capacitor plates. The capacitors sit below the rail, because the kit
keeps unrelated metal3 1.34 um away from a MIM (capm.11).

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - CSA input device M1 (W = 10, L = 0.5, nf = 2)
     - source, gate, drain, gate, source in one diffusion, with a dummy gate at each end on the shared VSSA diffusion
   * - Krummenacher pair M2, M3 (W = 2, L = 4)
     - two 1 um fingers each, A B B A around two shared KT sources, a shorted dummy on each side, own n-well on KT
   * - Discriminator pair M4, M5 (W = 4, L = 2)
     - two 2 um fingers each, A B B A around two shared DT sources, a shorted dummy on each side, own n-well on DT
   * - Followers M6 (csa) and M1 (disc_input) (W = 4, L = 1)
     - side by side under the discriminator pair, with their sinks next to them
   * - Long devices (tails, Krummenacher mirror)
     - at the right end of both rows

The dummies have their gate, source and drain on the same net as their well (VSSA, KT or DT), so LVS drops them.
A p+ dummy on VDDA inside a well at KT would forward-bias its junction, which is why the pair dummies sit on the
tail instead of a supply.

Track order matters more than track length here. IN takes the track nearest each row, and VCSA the farthest, because
any wiring capacitance from IN to VCSA adds straight to Cf (about 10 fF) and lowers the charge gain. The first cut,
with Cf of 2.2 um, had 1.6 fF between them, and the gain at ss_1v62_0c fell to 47.5 mV/fC. Moving VCSA to the far
side of both channels and drawing each MIM's top-plate contact as a single cut at its edge brought this to 0.7 fF.
The single cut matters because Magic extracts metal4 over the bottom plate as wiring on top of the MIM device.

Schematic and layout
--------------------

LVS compares the layout with ``build/netlist/core.spice``, a one-level netlist of the three schematics that
``tools/flatten_spice.py`` writes from ``spice/core.spice``. Its inner nets are named as in the extracted netlist
(``xdin_VTHF``, ``xkrum_KT``), so a bench can probe the same node in both. The pixel netlists include this flat
core, and the benches probe ``xdut.xcore.xdin_VTHF`` and ``xdut.xcore.xkrum_KT``.

The estimated wire capacitors of the CSA and the discriminator input (``C2`` to ``C4`` and ``C1`` to ``C3``) are
gone from their schematics, since the extraction now brings the real wiring and LVS refuses ideal elements.

Sign-off
--------

``signoff/leopix_core.toml`` judges the drawn core: Magic's and KLayout's DRC, LVS against the flat netlist, and
the ENC row on the extracted netlist at every corner. Its noise bench is the pixel's own, with bias, DAC,
discriminator and inject taken as schematics from the deck's includes. In ``signoff/leopix.toml`` the core replaces
its three leaf cells and carries its layout key, so every pixel bench simulates the extracted core.

A planted layout fault (``tests/faults/krum_well_on_vdda.patch``) wires the Krummenacher well taps to VDDA instead
of KT. ``signoff run signoff/leopix_core.toml`` reports it caught by LVS, which finds the pair bodies on VDDA.

Results
-------

``make pex`` on commit 151c507 (the sizes of 42e59a1, Cf of 2.1 um), run on 2026-12-23, extracted the core and ran
the noise bench of ``signoff/leopix_core.toml`` at each corner twice, on the schematic core (``--schematic``, no wire
loads) and on the extracted core. Every other block is the schematic in both runs. The charge gain is the bench's
own 2 fC transient at VSF, and the ENC is the integrated .noise output at the discriminator input over that gain.

+--------------+----------------+----------------+--------------------------+--------------------------+
| Corner       | ENC, schematic | ENC, extracted | Gain, schematic (mV/fC)  | Gain, extracted (mV/fC)  |
|              | (e rms)        | (e rms)        |                          |                          |
+==============+================+================+==========================+==========================+
| tt_1v80_27c  | 149.58         | 161.48         | 68.09                    | 63.99                    |
+--------------+----------------+----------------+--------------------------+--------------------------+
| ss_1v62_0c   | 146.30         | 156.60         | 58.06                    | 55.26                    |
+--------------+----------------+----------------+--------------------------+--------------------------+
| ff_1v98_70c  | 157.97         | 172.79         | 82.60                    | 74.81                    |
+--------------+----------------+----------------+--------------------------+--------------------------+

The extracted core costs 10 to 15 e of ENC and 3 to 8 mV/fC of gain. The worst ENC, 172.8 e at ff_1v98_70c, meets
the specification's 200 e by 27.2 e. The longer Krummenacher pair widens the PMOS row, and Magic now finds 9.4 fF
of wiring on IN, against 8.1 fF with the earlier sizes. IN to VCSA stays at 0.7 fF. The gain lost at ff_1v98_70c
grew from 3.7 to 7.8 mV/fC with the new sizes, and its cause has not been looked into. Commit 7303353, with the same
layout script, passed ``signoff run signoff/leopix_core.toml`` (DRC, LVS, the ENC row at all three corners and the
planted fault).

A second ``make pex``, on commit 69faa4b with the DAC reference of 60 nA and the noise bench's new first guess,
gave the same figures to every printed digit. The pixel bench of ``signoff/leopix.toml``, which holds the charge
gain row, runs on the same extraction in CI, and the README gives its figures.
