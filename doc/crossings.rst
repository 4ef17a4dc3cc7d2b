Crossings
=========

The locked corners (tt, ss_cold, ff_hot) gate sign-off. Beyond them, crossings/dogtap.toml adds
five corners where the specification's ranges cross in other ways. It includes
signoff/dogtap.toml, so every bench and row is the same, and you run it by hand outside CI with
``make crossings``, which runs every bench of the project at each of the five corners, one core a
run (``signoff sim crossings/dogtap.toml BENCH --corner CORNER -j 1``). The shifter benches run
two mismatch samples and the accuracy bench ten, since signoff draws mismatch only for rows with
samples. Rows with ``at`` (startup, startup_slow, vddd_off_pin, slow_ramp_pin, summer_saturation)
run at 3.0 and 3.6 V at every crossing, whatever the corner's own supply.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - MOS
     - Passives (res, cap, hbt)
     - Temperature
     - VDDA
     - VDDD
   * - ss_cold_bcs
     - ss
     - bcs
     - -40 C
     - 3.0 V
     - 1.08 V
   * - ff_hot_low
     - ff
     - bcs
     - 105 C
     - 3.0 V
     - 1.08 V
   * - ss_hot_low
     - ss
     - wcs
     - 105 C
     - 3.0 V
     - 1.08 V
   * - ss_bcs
     - ss
     - bcs
     - 27 C
     - 3.3 V
     - 1.2 V
   * - ff_wcs
     - ff
     - wcs
     - 27 C
     - 3.3 V
     - 1.2 V

Slow and cold at 3.6 V is not a corner of the configuration. The rows with ``at`` run ss_cold at
3.6 V in CI, and the level shifters' worst switch there (ss, -40 C, 3.6 V, VDDD 1.08 V) is in the
design review (P3). The other benches were not run at slow and cold with 3.6 V.

Every bench at the crossings
----------------------------

The table comes from one ``make crossings JOBS=6`` of 2026-12-23 on commit ea7b5da (the summer
with replica cascode bias and slew clamps), 31 minutes on 6 cores. The settle bench at
ss_cold_bcs stopped there at 8.4996 us with "timestep too small" inside a data edge, which had
two corners only. The data edges are now given in four pieces like the reset and clock edges
(Design failures, "The settle bench lost its time step at a data edge"), and function, settle
and current, the benches that load codes through the register, were run again at the five
crossings with that stimulus. Their figures below are from those runs, and at the four other crossings
they equal those of the first run. The locked corners are in the README's results
table, from the CI run of the same circuit.

Every row was met at every crossing. The least margin of a row is phase_margin_sweep_100p at
ff_hot_low (55.4 deg against 50) and the least saturation margin of the summer is 35.0 mV at
ff_hot_low (against the row's 30 mV), both fast and hot at the low supply.

.. list-table::
   :header-rows: 1

   * - Row or figure
     - Limit
     - ss_cold_bcs
     - ff_hot_low
     - ss_hot_low
     - ss_bcs
     - ff_wcs
   * - function: largest pin error (mV)
     - at most 6
     - 0.027
     - 0.136
     - 0.061
     - 0.046
     - 0.028
   * - settle_rise (us)
     - at most 2.5
     - 0.863
     - 0.983
     - 1.499
     - 0.835
     - 1.251
   * - settle_fall (us)
     - at most 2.5
     - 0.678
     - 0.671
     - 1.116
     - 0.651
     - 1.117
   * - rise / fall overshoot (mV)
     - none
     - 0.019 / 0.027
     - 0.027 / 3.803
     - 0.012 / 0.023
     - 0.026 / 0.033
     - 0.017 / 0.009
   * - dnl (LSB)
     - at most 0.5
     - 0.0001
     - 0.0037
     - 0.0008
     - 0.0051
     - 0.0086
   * - monotonic: smallest step (LSB)
     - at least 0
     - 0.9999
     - 0.9963
     - 0.9992
     - 0.9957
     - 0.9917
   * - pin_error_16, mean -/+ 3 sigma of 10 samples (mV)
     - within 6
     - -1.87 / 2.40
     - -1.47 / 1.85
     - -1.58 / 2.00
     - -1.72 / 2.20
     - -1.74 / 2.22
   * - pin_error_512 (mV)
     - within 6
     - -2.00 / 2.34
     - -1.82 / 2.15
     - -1.89 / 2.22
     - -1.93 / 2.25
     - -1.94 / 2.27
   * - pin_error_1008 (mV)
     - within 6
     - -3.13 / 3.51
     - -2.47 / 3.04
     - -2.73 / 3.12
     - -2.75 / 3.10
     - -2.19 / 2.37
   * - phase_margin_10p / 100p (deg)
     - at least 50
     - 89.1 / 68.9
     - 82.9 / 61.0
     - 88.3 / 71.3
     - 87.0 / 66.0
     - 89.8 / 75.5
   * - phase_margin_sweep_10p / 100p (deg)
     - at least 50
     - 84.3 / 64.1
     - 76.3 / 55.4
     - 84.6 / 66.4
     - 82.0 / 61.0
     - 86.4 / 69.1
   * - startup: bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99954 / 0.99938
     - 0.99939 / 0.99936
     - 0.99961 / 0.99943
     - 0.99952 / 0.99947
     - 0.99938 / 0.99913
   * - vddd_off_pin (V), 3.0 and 3.6 V
     - 0.2 to 0.3
     - 0.2557
     - 0.2557
     - 0.2547
     - 0.2557
     - 0.2548
   * - startup_slow: bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99994 / 0.99997
     - 0.99999 / 0.99999
     - 0.99993 / 0.99996
     - 0.99995 / 0.99997
     - 0.99993 / 0.99995
   * - slow_ramp_pin (V), 3.0 and 3.6 V
     - 0.2 to 0.3
     - 0.2557
     - 0.2557
     - 0.2547
     - 0.2557
     - 0.2548
   * - noise_10k (nV/rtHz)
     - at most 80
     - 38.2
     - 46.1
     - 52.0
     - 42.8
     - 44.0
   * - noise_integrated (uVrms, stretch)
     - at most 40
     - 11.7
     - 14.2
     - 16.1
     - 13.1
     - 13.6
   * - rppd_flicker_sign: negative of 283 generators
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - rppd_unit_flicker
     - at least 0
     - 56.9
     - 36.7
     - 45.7
     - 45.0
     - 56.2
   * - supply_current (uA, the row holds at tt only)
     - at most 500 at tt
     - 413.8
     - 367.7
     - 313.8
     - 416.6
     - 304.3
   * - levelshift_powerup: shifters high of 209, two samples
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - por_release_high: releases of 11 resets (V), two samples
     - at most 2.6
     - 2.37, 2.38
     - 1.92, 1.93
     - 1.82, 1.83
     - 2.37, 2.38
     - 1.63, 1.64
   * - levelshift_hold: shifters lost of 209, two samples
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - summer_saturation, 3.0 / 3.6 V (mV)
     - at least 30
     - 95.7 at 3.0 V
     - 35.0 at 3.0 V
     - 52.9 at 3.0 V
     - 77.4 at 3.3 V
     - 67.9 at 3.3 V
   * - op_codes: codes of 200 to 247 that left direct Newton iteration
     - none
     - none (43)
     - none (28)
     - none (23)
     - none (37)
     - none (40)

The op_codes line gives the most Newton iterations of a code in parentheses. The
summer_saturation line of this run was taken before the row had ``at``, so it shows each
crossing at its own supply; the locked corners at both supply ends are in the next section.

Saturation margins
------------------

The margins bench solves the operating point at codes 0, 16, 144, 272, 512, 1008 and 1023 and
prints Vds - Vdsat (the kit's PSP vdss) of every signal-path device of the summer and of the
output pair, and the least over the codes. The row summer_saturation holds the summer's least at
30 mV or more, at both supply ends. The output pair is printed and not held, because at the ends
of the range one of its devices runs out of headroom by design: XMOP at code 1023 sources the
load with about 0.26 V across it at 3.0 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summer, least
     - Device and code
     - Output pair, least
     - Device and code
   * - tt, 3.0 V
     - 69.3 mV
     - XMPR, 1023
     - 40.2 mV
     - XMOP, 1023
   * - tt, 3.6 V
     - 87.6 mV
     - XMBL, 1023
     - 94.5 mV
     - XMON, 0
   * - ss_cold, 3.0 V
     - 94.3 mV
     - XMBL, 1008
     - 62.7 mV
     - XMOP, 1023
   * - ss_cold, 3.6 V
     - 99.5 mV
     - XMBL, 1023
     - 127.4 mV
     - XMON, 0
   * - ff_hot, 3.0 V
     - 35.0 mV
     - XMPR, 1023
     - 12.2 mV
     - XMOP, 1023
   * - ff_hot, 3.6 V
     - 63.8 mV
     - XMCPR, 0
     - 57.9 mV
     - XMON, 0
   * - ss_cold_bcs, 3.0 V
     - 95.7 mV
     - XMBL, 1008
     - 62.7 mV
     - XMOP, 1023
   * - ff_hot_low, 3.0 V
     - 35.0 mV
     - XMPR, 1023
     - 12.2 mV
     - XMOP, 1023
   * - ss_hot_low, 3.0 V
     - 52.9 mV
     - XMPR, 1023
     - 7.3 mV
     - XMOP, 1023
   * - ss_bcs, 3.3 V
     - 77.4 mV
     - XMPR, 1023
     - 87.6 mV
     - XMON, 0
   * - ff_wcs, 3.3 V
     - 67.9 mV
     - XMBL, 1023
     - 103.0 mV
     - XMON, 0

The locked corners come from single-bench runs (``signoff sim signoff/dogtap.toml margins
--corner tt,ss_cold,ff_hot``) on the same circuit, the crossings from the ``make crossings``
run above. Before the repair of the summer (design review, L2) the least was 38.4 mV at tt,
33.5 mV at ss_cold and -39.7 mV at ff_hot (XMCNL in triode at code 1023), at each corner's own
supply. The least margin left, 35 mV on the signal mirror at code 1023 when fast and hot at
3.0 V, is where the mirror carries 1.5 times the fold current and the output pMOS is near
triode. Extraction will take some of it, and the margins bench is run on the extracted buffer
once it exists.

Interpolation under mismatch
----------------------------

``make mismatch`` runs the dnl bench with 30 mismatch samples at tt through mismatch/dogtap.toml
(``signoff sim mismatch/dogtap.toml dnl --corner tt --samples 30 -j 2``, 2026-12-23, on commit
ea7b5da, 23 minutes on 2 cores). Every sample met every row. The weight of a stage is its
step over the span of its interval, averaged over codes 20 to 24, 512 to 516 and 1004 to 1008.

.. list-table::
   :header-rows: 1

   * - Figure
     - Nominal
     - Worst of 30 samples
     - Sample
   * - dnl_max_lsb
     - 0.0084 LSB
     - 0.018 LSB
     - 7
   * - step_min_lsb
     - 0.9921 LSB
     - 0.983 LSB
     - 4

.. list-table::
   :header-rows: 1

   * - Weight
     - Mean of 30
     - Sigma
     - Mean -/+ 3 sigma
   * - stage 0
     - 0.25061
     - 0.00042
     - 0.24934 to 0.25189
   * - stage 1
     - 0.24933
     - 0.00037
     - 0.24823 to 0.25044
   * - stage 2
     - 0.24982
     - 0.00037
     - 0.24872 to 0.25093
   * - stage 3
     - 0.25023
     - 0.00032
     - 0.24927 to 0.25119

A sigma of 0.0004 is 0.17% of a weight, or 0.0017 LSB of a step, so the DNL under mismatch
stays below 0.02 LSB, far inside the specification's 0.5 LSB.

Operating points of codes 200 to 247
------------------------------------

The bench op_codes of crossings/dogtap.toml solves the operating point of each code from 200
to 247 from the nodesets alone, as every static bench starts, and ``measure.py ops`` counts the
codes that left direct Newton iteration. None did at any crossing in the run above. At the locked
corners, on the circuit before the summer repair (single-bench runs, ``signoff sim
crossings/dogtap.toml op_codes --corner CORNER``), none did either, with 19 to 32 Newton
iterations at tt, 17 to 24 at ss_cold and 27 to 65 at ff_hot. With the typed nodesets that the
follower sweeps replaced, every one of those codes at tt fell back to dynamic gmin stepping,
about 3,100 iterations each (design review, L7).
