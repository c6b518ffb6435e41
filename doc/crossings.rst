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
     - leakage, tot, recovery
     - rows baseline_shift, tot_monotonic and tot_8fc, and the project's own rows recovery_sag and recovery_hit,
       which the configuration repeats from the pixel's
   * - bias
     - startup
     - row startup; the Krummenacher tail headroom is printed
   * - disc_input, discriminator, dac5
     - discriminator
     - VTH calibrates (the 0.6 fC hit at code 16 fires), every one of the 32 codes flips in the DC sweep, and
       each code step lowers the threshold (smallest step above zero); the LSB, the largest step and the pulse
       minus DC threshold are printed
   * - inject
     - trial_timing
     - the trim logic's trial times: the code step settles within the wait (8 cycles, 200 ns), HIT comes within
       the injection less its two synchroniser cycles (200 ns), and VSF recovers before the next injection
       (34 cycles, 850 ns)
   * - trim_sar
     - ripple
     - row no_false_hit, with the trim logic as transistors
   * - pixel
     - pixel
     - rows function and charge_gain

The trial times are read from the trim logic's source, so they follow it when it changes. The noise bench runs the
pixel without its trim logic, so its charge gain is taken at the same node as the pixel bench's but with the logic's
instance left out.

Running them
------------

``make crossings`` builds the netlists and runs the benches above at the four cases, two simulations at a time
(``LANES=1`` runs them one by one, and ``BENCHES=noise,stability`` runs some of them), and prints the table below.
The script exits non-zero when any figure is missed or missing. A run that fails, prints no figure, or whose
operating point came from ngspice's transient fallback is reported as failed to run. Each run has its own folder
under ``build/crossings``, with signoff's output in ``sim.log`` beside the deck and ngspice's log.

The discriminator bench sets the run time at the slow crossings. Its DC sweep of all 32 codes took 9 and 12
minutes at ss_1v62_0c_rc_low and ss_1v98_0c in the run below, where most DC points need gmin stepping, and under half
a minute at the fast ones. The whole pixel takes 1.6 to 2.6 minutes a case, the ripple bench 1.6 to 2.9, and every
other bench under 40 s.

Results
-------

The table below is the output of ``make crossings LANES=3`` on commit 1062c42 with the configuration of 8af4680,
run on 2026-12-23 on three cores in 14.7 minutes. The core is the extracted layout, as in the project's own
configuration, and the other blocks are schematics with junction areas and estimated wire loads (the trim logic's
standard cells excepted, whose kit netlists carry neither). The stability
bench alone wires the leaf schematics of the core, because it breaks the loop at VCSA. The first run on the
schematic core, on commit 6e3701c, is under History below.

.. code-block:: text

   =========================  ===================  =============  ===================  =======  ===========  =======
   Block                      Case                 Bench          Figure               Value    Limit        Result
   =========================  ===================  =============  ===================  =======  ===========  =======
   csa                        ss_1v98_0c           stability      phase_margin_deg     71.14    at least 60  met
   csa                        ff_1v62_70c          stability      phase_margin_deg     63.83    at least 60  met
   csa                        ss_1v62_0c_rc_low    stability      phase_margin_deg     66.82    at least 60  met
   csa                        ff_1v98_70c_rc_high  stability      phase_margin_deg     70.97    at least 60  met
   csa                        ss_1v98_0c           noise          enc_e                156.6    at most 200  met
   csa                        ff_1v62_70c          noise          enc_e                173.4    at most 200  met
   csa                        ss_1v62_0c_rc_low    noise          enc_e                147.9    at most 200  met
   csa                        ff_1v98_70c_rc_high  noise          enc_e                181.9    at most 200  met
   csa                        ss_1v98_0c           noise          charge_gain_mv_fc    54.46    50 to 90     met
   csa                        ff_1v62_70c          noise          charge_gain_mv_fc    74.6     50 to 90     met
   csa                        ss_1v62_0c_rc_low    noise          charge_gain_mv_fc    75.76    50 to 90     met
   csa                        ff_1v98_70c_rc_high  noise          charge_gain_mv_fc    54.46    50 to 90     met
   krummenacher               ss_1v98_0c           leakage        baseline_shift_mv    0.06819  at most 25   met
   krummenacher               ff_1v62_70c          leakage        baseline_shift_mv    0.06119  at most 25   met
   krummenacher               ss_1v62_0c_rc_low    leakage        baseline_shift_mv    0.06943  at most 25   met
   krummenacher               ff_1v98_70c_rc_high  leakage        baseline_shift_mv    0.06045  at most 25   met
   krummenacher               ss_1v98_0c           tot            monotonic            1        at least 1   met
   krummenacher               ff_1v62_70c          tot            monotonic            1        at least 1   met
   krummenacher               ss_1v62_0c_rc_low    tot            monotonic            1        at least 1   met
   krummenacher               ff_1v98_70c_rc_high  tot            monotonic            1        at least 1   met
   krummenacher               ss_1v98_0c           tot            tot_8fc_us           0.6699   at most 2    met
   krummenacher               ff_1v62_70c          tot            tot_8fc_us           0.5826   at most 2    met
   krummenacher               ss_1v62_0c_rc_low    tot            tot_8fc_us           0.6441   at most 2    met
   krummenacher               ff_1v98_70c_rc_high  tot            tot_8fc_us           0.6512   at most 2    met
   bias                       ss_1v98_0c           startup        settle_us            78.56    at most 100  met
   bias                       ff_1v62_70c          startup        settle_us            51.38    at most 100  met
   bias                       ss_1v62_0c_rc_low    startup        settle_us            64.51    at most 100  met
   bias                       ff_1v98_70c_rc_high  startup        settle_us            62.76    at most 100  met
   bias                       ss_1v98_0c           startup        tail_headroom_v      0.5769                printed
   bias                       ff_1v62_70c          startup        tail_headroom_v      0.5266                printed
   bias                       ss_1v62_0c_rc_low    startup        tail_headroom_v      0.2196                printed
   bias                       ff_1v98_70c_rc_high  startup        tail_headroom_v      0.886                 printed
   disc_input, discriminator  ss_1v98_0c           discriminator  vth_v                0.9378   fires        met
   disc_input, discriminator  ff_1v62_70c          discriminator  vth_v                0.9581   fires        met
   disc_input, discriminator  ss_1v62_0c_rc_low    discriminator  vth_v                0.9515   fires        met
   disc_input, discriminator  ff_1v98_70c_rc_high  discriminator  vth_v                0.9428   fires        met
   dac5                       ss_1v98_0c           discriminator  codes_missing        0        exactly 0    met
   dac5                       ff_1v62_70c          discriminator  codes_missing        0        exactly 0    met
   dac5                       ss_1v62_0c_rc_low    discriminator  codes_missing        0        exactly 0    met
   dac5                       ff_1v98_70c_rc_high  discriminator  codes_missing        0        exactly 0    met
   dac5                       ss_1v98_0c           discriminator  code_step_min_lsb    0.9999   above 0      met
   dac5                       ff_1v62_70c          discriminator  code_step_min_lsb    0.9983   above 0      met
   dac5                       ss_1v62_0c_rc_low    discriminator  code_step_min_lsb    0.9985   above 0      met
   dac5                       ff_1v98_70c_rc_high  discriminator  code_step_min_lsb    0.9975   above 0      met
   dac5                       ss_1v98_0c           discriminator  code_step_max_lsb    1.053                 printed
   dac5                       ff_1v62_70c          discriminator  code_step_max_lsb    1.097                 printed
   dac5                       ss_1v62_0c_rc_low    discriminator  code_step_max_lsb    1.054                 printed
   dac5                       ff_1v98_70c_rc_high  discriminator  code_step_max_lsb    1.101                 printed
   dac5                       ss_1v98_0c           discriminator  lsb_mv               3.026                 printed
   dac5                       ff_1v62_70c          discriminator  lsb_mv               4.191                 printed
   dac5                       ss_1v62_0c_rc_low    discriminator  lsb_mv               3.044                 printed
   dac5                       ff_1v98_70c_rc_high  discriminator  lsb_mv               4.178                 printed
   discriminator              ss_1v98_0c           discriminator  pulse_minus_dc_lsb   0.1741                printed
   discriminator              ff_1v62_70c          discriminator  pulse_minus_dc_lsb   -0.4489               printed
   discriminator              ss_1v62_0c_rc_low    discriminator  pulse_minus_dc_lsb   0.759                 printed
   discriminator              ff_1v98_70c_rc_high  discriminator  pulse_minus_dc_lsb   -0.914                printed
   inject                     ss_1v98_0c           trial_timing   code_settle_ns       14.75    at most 200  met
   inject                     ff_1v62_70c          trial_timing   code_settle_ns       29.25    at most 200  met
   inject                     ss_1v62_0c_rc_low    trial_timing   code_settle_ns       18.75    at most 200  met
   inject                     ff_1v98_70c_rc_high  trial_timing   code_settle_ns       17.75    at most 200  met
   inject                     ss_1v98_0c           trial_timing   hit_delay_code16_ns  88.35    at most 200  met
   inject                     ff_1v62_70c          trial_timing   hit_delay_code16_ns  90.18    at most 200  met
   inject                     ss_1v62_0c_rc_low    trial_timing   hit_delay_code16_ns  86.3     at most 200  met
   inject                     ff_1v98_70c_rc_high  trial_timing   hit_delay_code16_ns  94.71    at most 200  met
   inject                     ss_1v98_0c           trial_timing   recover_ns           742.8    at most 850  met
   inject                     ff_1v62_70c          trial_timing   recover_ns           591.8    at most 850  met
   inject                     ss_1v62_0c_rc_low    trial_timing   recover_ns           622.8    at most 850  met
   inject                     ff_1v98_70c_rc_high  trial_timing   recover_ns           755.8    at most 850  met
   trim_sar                   ss_1v98_0c           ripple         false_hits           0        at most 0    met
   trim_sar                   ff_1v62_70c          ripple         false_hits           0        at most 0    met
   trim_sar                   ss_1v62_0c_rc_low    ripple         false_hits           0        at most 0    met
   trim_sar                   ff_1v98_70c_rc_high  ripple         false_hits           0        at most 0    met
   pixel                      ss_1v98_0c           pixel          hits                 1        exactly 1    met
   pixel                      ff_1v62_70c          pixel          hits                 1        exactly 1    met
   pixel                      ss_1v62_0c_rc_low    pixel          hits                 1        exactly 1    met
   pixel                      ff_1v98_70c_rc_high  pixel          hits                 1        exactly 1    met
   pixel                      ss_1v98_0c           pixel          charge_gain_mv_fc    54.35    50 to 90     met
   pixel                      ff_1v62_70c          pixel          charge_gain_mv_fc    74.68    50 to 90     met
   pixel                      ss_1v62_0c_rc_low    pixel          charge_gain_mv_fc    75.81    50 to 90     met
   pixel                      ff_1v98_70c_rc_high  pixel          charge_gain_mv_fc    54.43    50 to 90     met
   =========================  ===================  =============  ===================  =======  ===========  =======

Every block works at every crossing, and every judged figure is met.

The charge gain has the least margin. With the high passives the MIM Cf is at its largest, and the gain at the
discriminator input is 54.4 mV/fC at ff_1v98_70c_rc_high and ss_1v98_0c on the whole pixel, against a floor of
50 mV/fC. With the low passives at ss_1v62_0c_rc_low it is 75.8 mV/fC. The noise bench's own transient agrees with
the pixel bench to within 0.2 mV/fC in every case. The worst ENC is 181.9 e at ff_1v98_70c_rc_high.

The 0.6 fC test pulse needs 0.76 LSB more than the DC threshold at code 16 at ss_1v62_0c_rc_low, and fires
0.91 LSB below it at ff_1v98_70c_rc_high. The plan budgets half an LSB. No row holds this figure, because the trim
search is judged at the typical corner alone, but it is the offset by which a trim search at those cases would land
away from the DC best code. All 32 codes flip at DC in order at every crossing, with steps of 1.00 to 1.10 LSB.
The recovery after INJ falls is longest at ff_1v98_70c_rc_high, 756 ns of the trial's 850 ns.

The recovery bench came in later with the larger C_K and the pre-charge of K. ``make crossings
BENCHES=recovery,startup LANES=1`` on commit f00959e met both of its rows at every case, with a sag of 4.02, 4.97,
5.33 and 4.04 mV 2 us after the 10 fC hit at ss_1v98_0c, ff_1v62_70c, ss_1v62_0c_rc_low and ff_1v98_70c_rc_high,
and the start-up bench settled in 26.8, 36.2, 34.4 and 33.6 us. It took 0.9 minutes. The other benches have not been run at the crossings since the change.

The discriminator bench ran again after the Schmitt output stage, the larger C_K and the VTH filter went in
(``make crossings BENCHES=discriminator LANES=2`` on commit d17e97f, about 4 minutes). Every code still flips in
order, with steps of 0.998 to 1.10 LSB. The test pulse now needs 0.83 LSB more than the DC threshold at
ss_1v62_0c_rc_low and fires 0.77 LSB below it at ff_1v98_70c_rc_high, and 0.28 and -0.37 LSB at ss_1v98_0c and
ff_1v62_70c. The offset stays on the pending list. At ss_1v98_0c dynamic gmin stepping failed 89 times, and true
gmin stepping then completed every time.

At ss_1v98_0c dynamic gmin stepping failed 15 times in the discriminator bench and 14 times in the trial timing
bench, and true gmin stepping then completed every time. None fell back to a transient operating point.

What was not run
----------------

No bench ran with mismatch, and nothing here comes from the model. The trim search itself was not run at the
crossings, because one seed takes about 20 minutes at typical.

History
-------

The first run of ``make crossings`` (commit 6211d33, before Cf went from 11.0 to 10.1 fF and VBP got its filter)
missed the ENC row at ff_1v98_70c_rc_high with 207.7 e rms, which the design failures describe. The run on commit
6e3701c, on the schematic core with those repairs, met every row, with 172.4 e at that case, a charge gain of
54.1 to 86.8 mV/fC, and a test pulse 1.55 LSB above the DC threshold at ss_1v62_0c_rc_low and 0.70 LSB below it
at ff_1v98_70c_rc_high. It took 46.1 minutes on two cores, most of it the discriminator bench's DC sweeps.
