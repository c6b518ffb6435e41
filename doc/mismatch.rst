Mismatch
========

``make mc SEEDS=20`` runs the pixel without its trim logic at tt_1v80_27c on 20 fixed mismatch seeds
(``signoff sim signoff/leopix.toml mc --samples 20``, then ``leopix/mc_summary.py`` over the runs). VTH is calibrated
once on the pixel without mismatch, until a 0.6 fC hit at code 16 just fires, and held for every seed, so each
seed keeps its own offset. A seed's threshold is the DC level at the discriminator input, above the VSF baseline,
at which its discriminator flips at code 16 with VTH held, divided by that seed's charge gain (the VSF peak over
its baseline for a 2 fC hit, as the pixel bench measures it). The trim range is 31 LSB of the pixel without
mismatch, with the LSB taken from its flips at codes 15, 16 and 17 and converted by its charge gain.

The figures below come from one run of ``make mc SEEDS=20`` on commit 8af4680, with the extracted core and the
other blocks as schematics. The 20 seeds took 313 s on four cores.

.. list-table::
   :header-rows: 1

   * - Seed
     - Threshold at code 16 (fC)
     - Charge gain (mV/fC)
     - VSF baseline (mV)
     - VCSA baseline (mV)
   * - 1
     - 0.6240
     - 64.28
     - 397.24
     - 894.18
   * - 2
     - 0.3302
     - 63.73
     - 409.16
     - 906.19
   * - 3
     - 0.5686
     - 63.95
     - 394.04
     - 892.41
   * - 4
     - 0.7316
     - 63.66
     - 395.04
     - 890.55
   * - 5
     - 0.3648
     - 63.29
     - 406.08
     - 908.66
   * - 6
     - 1.0571
     - 64.07
     - 395.47
     - 896.90
   * - 7
     - 0.2195
     - 63.28
     - 405.23
     - 901.58
   * - 8
     - 0.3646
     - 63.87
     - 401.36
     - 899.84
   * - 9
     - 0.4959
     - 64.02
     - 396.30
     - 893.26
   * - 10
     - 0.3573
     - 63.96
     - 400.24
     - 897.05
   * - 11
     - 0.7781
     - 63.75
     - 399.45
     - 901.85
   * - 12
     - 0.6239
     - 63.87
     - 406.15
     - 907.72
   * - 13
     - 0.9499
     - 63.79
     - 402.11
     - 902.62
   * - 14
     - 0.4288
     - 63.87
     - 391.06
     - 895.62
   * - 15
     - 0.6319
     - 63.04
     - 397.70
     - 902.03
   * - 16
     - 0.4927
     - 63.49
     - 399.31
     - 898.82
   * - 17
     - 0.5306
     - 63.83
     - 404.22
     - 901.18
   * - 18
     - 0.7653
     - 63.33
     - 397.59
     - 896.01
   * - 19
     - 0.4264
     - 65.02
     - 394.55
     - 892.72
   * - 20
     - 0.4929
     - 63.37
     - 406.71
     - 903.82

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - VTH calibrated without mismatch (V)
     - 0.9461
   * - threshold at code 16 without mismatch (fC)
     - 0.584
   * - untrimmed threshold, mean of the seeds (fC)
     - 0.562
   * - untrimmed threshold, sigma (fC)
     - 0.214 (13.6 mV at the pair)
   * - lowest and highest seed (fC)
     - 0.220 (seed 7), 1.057 (seed 6, 8.6 LSB above the nominal threshold)
   * - charge gain, mean and sigma (mV/fC)
     - 63.77, 0.43
   * - VSF baseline, mean and sigma (mV)
     - 400.0, 5.0
   * - VCSA baseline, mean and sigma (mV)
     - 899.2, 5.3
   * - VTHF at the held VTH, sigma (mV)
     - 2.6
   * - left at the pair, the discriminator and the DAC, sigma (mV)
     - 12.2
   * - LSB without mismatch
     - 3.516 mV, 0.0551 fC
   * - trim range, 31 LSB (fC)
     - 1.708
   * - plus and minus 4.8 sigma over the trim range
     - 120%

Every seed lies within reach of the trim range, but plus and minus 4.8 sigma do not fit it, so this stays open in
``signoff/pending``. A first run on the schematic core (commit 9771f3a) gave 0.207 fC sigma and 126%. Four times the
gate area in the Krummenacher pair and both followers took VCSA from 9.0 to 5.2 mV sigma and VTHF from 5.6 to
2.6 mV, and a 14% larger DAC current widened the range, but the spread left at the pair, the discriminator and the
DAC is now the largest term. Shifting each device's threshold in turn puts 9.2 mV of it in the discriminator's
mirrors and diodes and 7.9 mV in the core. Larger or slower mirrors there cost 0.4 to 0.8 LSB of pulse response,
and a larger LSB raises the spread with it and leaves more rounding after trim, so neither was kept (see the design
failures).


The discriminator's Schmitt output stage (commit 7cb6251) left the spread as it was: ``make mc SEEDS=20
MC_CORES=2`` there gave 0.2136 fC sigma (13.64 mV at the pair), so plus and minus 4.8 sigma take 120.1% of the trim
range and plus and minus 5 sigma 125.1%. The larger C_K and the VTH filter came in later and add devices to the
netlist, which moves every seed's draw, and ``make mc`` has not been rerun on them.
