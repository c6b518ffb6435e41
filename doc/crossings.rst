Crossings
=========

The three locked corners pair slow transistors with the low supply, cold and high passives, and fast transistors
with the high supply, hot and low passives. The specification's ranges also allow the other pairings, so before the
corners count as closed we run each block's shortest bench once where they cross. These runs are outside CI: their
configuration lives in ``crossings/crossings.toml``, which includes the locked limits and adds the four corners
below, and ``signoff run`` is never pointed at it.

.. list-table::
   :header-rows: 1

   * - Case
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1v98_0c
     - ss
     - 1.98
     - 0
     - high
   * - ff_1v62_70c
     - ff
     - 1.62
     - 70
     - low
   * - ss_1v62_0c_rc_low
     - ss
     - 1.62
     - 0
     - low
   * - ff_1v98_70c_rc_high
     - ff
     - 1.98
     - 70
     - high

The first two are slow and cold at the high supply and fast and hot at the low supply. The last two set the
passives against the transistors. We run the slow transistors at 1.62 V and 0 C because that is where they have the
least headroom and speed, and the fast transistors at 1.98 V and 70 C because that is where leakage and noise are
largest. The digital supply follows the analog one in every case.

Benches
-------

Each block is judged by the shortest bench that exercises it and prints a figure with a limit. Where the bench
carries a row of the specification, signoff judges it at the crossing against the locked limit, exactly as at the
locked corners. The leakage row is defined at 70 C, so the leakage bench runs at 70 C in every case, as it does at
the locked corners.

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Judged by
   * - csa
     - stability, noise
     - rows stability and enc, and the charge gain of the noise bench's own 2 fC transient against the charge
       gain row's limits
   * - krummenacher
     - leakage (tot with ``WHOLE=1``)
     - row baseline_shift (rows tot_monotonic and tot_8fc)
   * - bias
     - startup
     - row startup; the Krummenacher tail headroom is printed
   * - disc_input, discriminator, dac5
     - discriminator
     - VTH calibrates (the 0.6 fC hit at code 16 fires), and the DC thresholds of codes 15, 16 and 17 fall in
       that order; the LSB and the pulse minus DC threshold are printed
   * - inject
     - trial_timing
     - the trim logic's trial times: the code step settles within the wait (8 cycles, 200 ns), HIT comes within
       the injection less its two synchroniser cycles (200 ns), and VSF recovers before the next injection
       (34 cycles, 850 ns)
   * - trim_sar
     - ripple
     - row no_false_hit, with the trim logic as transistors
   * - pixel
     - pixel (with ``WHOLE=1``)
     - rows function and charge_gain

The trial times are read from the trim logic's source, so they follow it when it changes. The noise bench runs the
pixel without its trim logic, so its charge gain is taken at the same node as the pixel bench's but with the logic's
instance left out.

Running them
------------

``make crossings`` builds the netlists and runs the benches above at the four cases, two simulations at a time
(``LANES=1`` runs them one by one), and prints the table below. ``make crossings WHOLE=1`` adds the whole pixel and
the ToT sweep, which take five to ten minutes a run. The script exits non-zero when any figure is missed or missing.
A run that fails, prints no figure, or whose operating point came from ngspice's transient fallback is reported as
failed to run. Each run's output and ngspice log are kept in ``build/crossings``.

Results
-------

The table below is the output of ``make crossings`` on commit 6211d33, run on 2026-12-23 on two cores in
23.0 minutes. Every figure comes from the schematic netlists (junction areas and estimated wire loads, no
extraction).

.. code-block:: text

   =========================  ===================  =============  ===================  =======  ===================  =======
   Block                      Case                 Bench          Figure               Value    Limit                Result
   =========================  ===================  =============  ===================  =======  ===================  =======
   csa                        ss_1v98_0c           stability      phase_margin_deg     73.6     at least 60          met
   csa                        ff_1v62_70c          stability      phase_margin_deg     72.7     at least 60          met
   csa                        ss_1v62_0c_rc_low    stability      phase_margin_deg     73.51    at least 60          met
   csa                        ff_1v98_70c_rc_high  stability      phase_margin_deg     74.59    at least 60          met
   csa                        ss_1v98_0c           noise          enc_e                174.9    at most 200          met
   csa                        ff_1v62_70c          noise          enc_e                188.5    at most 200          met
   csa                        ss_1v62_0c_rc_low    noise          enc_e                155.2    at most 200          met
   csa                        ff_1v98_70c_rc_high  noise          enc_e                207.7    at most 200          missed
   csa                        ss_1v98_0c           noise          charge_gain_mv_fc    51.38    50 to 90             met
   csa                        ff_1v62_70c          noise          charge_gain_mv_fc    73.94    50 to 90             met
   csa                        ss_1v62_0c_rc_low    noise          charge_gain_mv_fc    80.06    50 to 90             met
   csa                        ff_1v98_70c_rc_high  noise          charge_gain_mv_fc    50.62    50 to 90             met
   krummenacher               ss_1v98_0c           leakage        baseline_shift_mv    0.1164   at most 25           met
   krummenacher               ff_1v62_70c          leakage        baseline_shift_mv    0.09975  at most 25           met
   krummenacher               ss_1v62_0c_rc_low    leakage        baseline_shift_mv    0.1185   at most 25           met
   krummenacher               ff_1v98_70c_rc_high  leakage        baseline_shift_mv    0.09858  at most 25           met
   bias                       ss_1v98_0c           startup        settle_us            76.1     at most 100          met
   bias                       ff_1v62_70c          startup        settle_us            49.55    at most 100          met
   bias                       ss_1v62_0c_rc_low    startup        settle_us            61.92    at most 100          met
   bias                       ff_1v98_70c_rc_high  startup        settle_us            61.03    at most 100          met
   bias                       ss_1v98_0c           startup        tail_headroom_v      0.5793                        printed
   bias                       ff_1v62_70c          startup        tail_headroom_v      0.5328                        printed
   bias                       ss_1v62_0c_rc_low    startup        tail_headroom_v      0.2219                        printed
   bias                       ff_1v98_70c_rc_high  startup        tail_headroom_v      0.8921                        printed
   disc_input, discriminator  ss_1v98_0c           discriminator  vth_v                0.9338   fires                met
   disc_input, discriminator  ff_1v62_70c          discriminator  vth_v                0.9523   fires                met
   disc_input, discriminator  ss_1v62_0c_rc_low    discriminator  vth_v                0.9498   fires                met
   disc_input, discriminator  ff_1v98_70c_rc_high  discriminator  vth_v                0.9376   fires                met
   dac5                       ss_1v98_0c           discriminator  codes_in_order       1        15, 16, 17 in order  met
   dac5                       ff_1v62_70c          discriminator  codes_in_order       1        15, 16, 17 in order  met
   dac5                       ss_1v62_0c_rc_low    discriminator  codes_in_order       1        15, 16, 17 in order  met
   dac5                       ff_1v98_70c_rc_high  discriminator  codes_in_order       1        15, 16, 17 in order  met
   dac5                       ss_1v98_0c           discriminator  lsb_mv               2.659                         printed
   dac5                       ff_1v62_70c          discriminator  lsb_mv               3.722                         printed
   dac5                       ss_1v62_0c_rc_low    discriminator  lsb_mv               2.678                         printed
   dac5                       ff_1v98_70c_rc_high  discriminator  lsb_mv               3.71                          printed
   discriminator              ss_1v98_0c           discriminator  pulse_minus_dc_lsb   0.333                         printed
   discriminator              ff_1v62_70c          discriminator  pulse_minus_dc_lsb   0.0418                        printed
   discriminator              ss_1v62_0c_rc_low    discriminator  pulse_minus_dc_lsb   1.346                         printed
   discriminator              ff_1v98_70c_rc_high  discriminator  pulse_minus_dc_lsb   -0.8003                       printed
   inject                     ss_1v98_0c           trial_timing   code_settle_ns       15.25    at most 200          met
   inject                     ff_1v62_70c          trial_timing   code_settle_ns       30.25    at most 200          met
   inject                     ss_1v62_0c_rc_low    trial_timing   code_settle_ns       17.75    at most 200          met
   inject                     ff_1v98_70c_rc_high  trial_timing   code_settle_ns       19.75    at most 200          met
   inject                     ss_1v98_0c           trial_timing   hit_delay_code16_ns  74.49    at most 200          met
   inject                     ff_1v62_70c          trial_timing   hit_delay_code16_ns  64.93    at most 200          met
   inject                     ss_1v62_0c_rc_low    trial_timing   hit_delay_code16_ns  66.67    at most 200          met
   inject                     ff_1v98_70c_rc_high  trial_timing   hit_delay_code16_ns  78.01    at most 200          met
   inject                     ss_1v98_0c           trial_timing   recover_ns           549.8    at most 850          met
   inject                     ff_1v62_70c          trial_timing   recover_ns           362.8    at most 850          met
   inject                     ss_1v62_0c_rc_low    trial_timing   recover_ns           312.2    at most 850          met
   inject                     ff_1v98_70c_rc_high  trial_timing   recover_ns           553.8    at most 850          met
   trim_sar                   ss_1v98_0c           ripple         false_hits           0        at most 0            met
   trim_sar                   ff_1v62_70c          ripple         false_hits           0        at most 0            met
   trim_sar                   ss_1v62_0c_rc_low    ripple         false_hits           0        at most 0            met
   trim_sar                   ff_1v98_70c_rc_high  ripple         false_hits           0        at most 0            met
   =========================  ===================  =============  ===================  =======  ===================  =======

Every block works at every crossing. One row is missed and two figures without a row stand out.

The ENC at ff_1v98_70c_rc_high is 207.7 e rms against 200 e, 7.7 e over. The high capacitor corner makes the MIM
feedback capacitor larger, so the charge gain falls to 50.6 mV/fC from the 73.9 mV/fC of ff_1v98_70c (the noise
bench at that locked corner, run on the same netlists), while the integrated noise at the discriminator input falls
only from 2.23 to 1.68 mV rms. The case is listed in the pending
list until the circuit is mended. The same case and ss_1v98_0c also hold the charge gain only 0.6 and 1.4 mV/fC
above its lower limit of 50 mV/fC.

The 0.6 fC test pulse needs 1.35 LSB more than the DC threshold at ss_1v62_0c_rc_low, against 0.48 LSB at
ss_1v62_0c and half an LSB in the plan, and at ff_1v98_70c_rc_high it fires 0.80 LSB below the DC threshold. No row
holds this figure, because the trim search is judged at the typical corner alone, but it is the offset by which the
trim search would miss the DC best code at those cases.

At ss_1v98_0c each DC point of the discriminator bench reached its operating point only after dynamic gmin stepping
failed and true gmin stepping completed (203 times in a rerun of that case on commit 6dae58f with the same netlists),
so the bench took 108 s there against 45 s in the other cases. This run kept the ngspice log of the last case of
each bench only, and none of those fell back to a transient operating point.

What was not run
----------------

The whole pixel and the ToT sweep (``WHOLE=1``) were not part of this run. No bench ran with mismatch, and nothing
here comes from an extracted layout or the model.
