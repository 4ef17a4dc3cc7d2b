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

The table comes from one ``make crossings JOBS=6`` of 2026-12-23 on commit 1251780, 35 minutes
on 6 cores. Every bench ran to its end and every row was met at every crossing. The least margin
of a row is phase_margin_sweep_100p at ff_hot_low (55.3 deg against 50), and the least
saturation margin of the summer is 39.0 mV at ff_hot_low (against the row's 30 mV), 21.2 mV at
3 sigma of mismatch, both fast and hot at the low supply. The locked corners are in the README's
results table, from the CI run of the same circuit. The op_codes line gives the most Newton
iterations of a code in parentheses.

An earlier run of every bench at these crossings, on commit ea7b5da (before the data edges of
the register benches were given in four pieces and before the replicas' copies were made long),
stopped the settle bench at ss_cold_bcs at 8.4996 us with "timestep too small" inside a data
edge (Design failures, "The settle bench lost its time step at a data edge"). Every other row
was met there.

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
     - 0.035
     - 0.127
     - 0.075
     - 0.065
     - 0.023
   * - settle_rise (us)
     - at most 2.5
     - 0.873
     - 0.973
     - 1.464
     - 0.826
     - 1.308
   * - settle_fall (us)
     - at most 2.5
     - 0.677
     - 0.669
     - 1.116
     - 0.651
     - 1.115
   * - settle_overshoot_rise / fall (mV)
     - at most 25
     - 0.021 / 0.028
     - 0.028 / 3.718
     - 0.012 / 0.030
     - 0.027 / 0.041
     - 0.019 / 0.000
   * - dnl (LSB)
     - at most 0.5
     - 0.0001
     - 0.0037
     - 0.0008
     - 0.0051
     - 0.0085
   * - monotonic: smallest step (LSB)
     - at least 0
     - 0.9999
     - 0.9963
     - 0.9992
     - 0.9957
     - 0.9917
   * - pin_error_16, mean -/+ 3 sigma of 10 samples (mV)
     - within 6
     - -1.84 / 2.36
     - -1.47 / 1.86
     - -1.64 / 2.10
     - -1.73 / 2.22
     - -1.66 / 2.10
   * - pin_error_512 (mV)
     - within 6
     - -1.98 / 2.32
     - -1.82 / 2.15
     - -1.90 / 2.26
     - -1.94 / 2.26
     - -1.91 / 2.22
   * - pin_error_1008 (mV)
     - within 6
     - -3.09 / 3.49
     - -2.50 / 3.03
     - -2.78 / 3.23
     - -2.74 / 3.16
     - -2.15 / 2.29
   * - phase_margin_10p / 100p (deg)
     - at least 50
     - 88.9 / 69.1
     - 82.9 / 60.9
     - 88.6 / 70.9
     - 87.2 / 65.8
     - 89.4 / 75.8
   * - phase_margin_sweep_10p / 100p (deg)
     - at least 50
     - 84.1 / 64.3
     - 76.4 / 55.3
     - 85.1 / 66.0
     - 82.1 / 60.9
     - 85.8 / 69.4
   * - startup: bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99951 / 0.99933
     - 0.99936 / 0.99933
     - 0.99960 / 0.99941
     - 0.99950 / 0.99944
     - 0.99934 / 0.99907
   * - vddd_off_pin (V), 3.0 and 3.6 V
     - 0.2 to 0.3
     - 0.2557
     - 0.2557
     - 0.2547
     - 0.2557
     - 0.2548
   * - startup_slow: bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99993 / 0.99996
     - 0.99998 / 0.99999
     - 0.99992 / 0.99995
     - 0.99994 / 0.99997
     - 0.99993 / 0.99994
   * - slow_ramp_pin (V), 3.0 and 3.6 V
     - 0.2 to 0.3
     - 0.2557
     - 0.2557
     - 0.2547
     - 0.2557
     - 0.2548
   * - noise_10k (nV/rtHz)
     - at most 80
     - 37.9
     - 46.2
     - 52.8
     - 43.0
     - 43.2
   * - noise_integrated (uVrms, stretch)
     - at most 40
     - 11.6
     - 14.3
     - 16.3
     - 13.2
     - 13.4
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
     - 416.8
     - 366.5
     - 308.8
     - 413.5
     - 312.0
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
     - 76.6 / 88.3
     - 39.0 / 62.0
     - 48.4 / 87.1
     - 59.9 / 81.7
     - 60.8 / 76.4
   * - summer_saturation_mismatch, mean -/+ 3 sigma of 10 samples at 3.0 V (mV)
     - at least 0
     - 58.1 / 90.6
     - 21.2 / 52.7
     - 30.7 / 61.6
     - 41.6 / 73.7
     - 46.7 / 73.9
   * - op_codes: codes of 200 to 247 that left direct Newton iteration
     - none
     - none (38)
     - none (27)
     - none (21)
     - none (37)
     - none (40)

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
     - Summer, least (mV)
     - Device and code
     - Output pair, least (mV)
     - Device and code
   * - tt, 3.0 V
     - 67.6
     - XMPR, 1023
     - 39.9
     - XMOP, 1023
   * - tt, 3.6 V
     - 86.2
     - XMBL, 1023
     - 93.0
     - XMON, 0
   * - ss_cold, 3.0 V
     - 87.7
     - XMPR, 1023
     - 62.0
     - XMOP, 1023
   * - ss_cold, 3.6 V
     - 94.8
     - XMBL, 1023
     - 124.7
     - XMON, 0
   * - ff_hot, 3.0 V
     - 39.0
     - XMPR, 1023
     - 12.5
     - XMOP, 1023
   * - ff_hot, 3.6 V
     - 62.0
     - XMCPR, 0
     - 58.4
     - XMON, 0
   * - ss_cold_bcs, 3.0 V
     - 76.6
     - XMPR, 1023
     - 62.3
     - XMOP, 1023
   * - ss_cold_bcs, 3.6 V
     - 88.3
     - XMPR, 1023
     - 118.2
     - XMON, 0
   * - ff_hot_low, 3.0 V
     - 39.0
     - XMPR, 1023
     - 12.5
     - XMOP, 1023
   * - ff_hot_low, 3.6 V
     - 62.0
     - XMCPR, 0
     - 58.4
     - XMON, 0
   * - ss_hot_low, 3.0 V
     - 48.4
     - XMPR, 1023
     - 8.3
     - XMOP, 1023
   * - ss_hot_low, 3.6 V
     - 87.1
     - XMPR, 1023
     - 64.8
     - XMON, 0
   * - ss_bcs, 3.0 V
     - 59.9
     - XMPR, 1023
     - 38.0
     - XMOP, 1023
   * - ss_bcs, 3.6 V
     - 81.7
     - XMPR, 1023
     - 87.4
     - XMON, 0
   * - ff_wcs, 3.0 V
     - 60.8
     - XMBL, 1023
     - 41.6
     - XMOP, 1023
   * - ff_wcs, 3.6 V
     - 76.4
     - XMBL, 1023
     - 97.6
     - XMON, 0

The locked corners come from single-bench runs (``signoff sim signoff/dogtap.toml margins
--corner tt,ss_cold,ff_hot --samples 0``) on commit 1251780, the crossings from the ``make
crossings`` run above; ff_hot_low at 3.6 V differs from ff_hot in VDDD alone. Before the repair of the summer
(design review, L2) the least was 38.4 mV at tt, 33.5 mV at ss_cold and -39.7 mV at ff_hot
(XMCNL in triode at code 1023), at each corner's own supply. The least margin left, 39 mV on the
signal mirror at code 1023 when fast and hot at 3.0 V, is where the mirror carries 1.5 times
the fold current and the output pMOS is near triode.

Under mismatch (row summer_saturation_mismatch, ten samples at 3.0 V) the summer's least margin
has a sigma of 4.2 to 5.4 mV at every corner and crossing, and its mean - 3 sigma is 21.2 mV at
ff_hot and ff_hot_low, the least of all (single-bench run ``signoff sim signoff/dogtap.toml
margins --corner ff_hot,ss_cold,tt --samples 10`` on commit 1251780, and the crossings run).
Extraction will take some of the margin, and the margins bench runs on the extracted buffer once
it exists.

Interpolation under mismatch
----------------------------

``make mismatch`` runs the dnl bench with 30 mismatch samples at tt through mismatch/dogtap.toml
(``signoff sim mismatch/dogtap.toml dnl --corner tt --samples 30 -j 2``, 2026-12-23, on commit
1251780, 23 minutes on 2 cores). A run on commit ea7b5da gave the same figures. Every sample met every row. The weight of a stage is its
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
