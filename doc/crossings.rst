Crossings
=========

The locked corners (tt, ss_cold, ff_hot) gate sign-off. Beyond them, crossings/dogtap.toml adds
corners where the specification's ranges cross in other ways. It includes signoff/dogtap.toml, so
every bench and row is the same, and it is run by hand outside CI with ``make crossings``, which
runs every transient bench there. The shifter benches run two mismatch samples, since signoff
draws mismatch only for rows with samples.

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

The other crossings of the specification's ranges (slow and cold at 3.6 V, fast and hot at
3.0 V, slow and hot at 3.0 V, fast transistors with slow passives) are not in the configuration
yet and were not run. They are listed in signoff/pending under crossings.

Transient benches at ss_cold_bcs
--------------------------------

The ss_cold_bcs column comes from ``make crossings`` on 2026-12-23 (``signoff sim
crossings/dogtap.toml BENCH --corner ss_cold_bcs``, with ``--samples 2`` for the two shifter
benches, at commit 12e4dc3), except startup_slow: that run latched a shifter high at 3.0 V under
Sparse 1.3 with a 20 us step limit (pin 1.5 V, a miss of slow_ramp_pin), and the bench was run
again at both supplies with its step held to 2 us (``signoff sim crossings/dogtap.toml
startup_slow --corner ss_cold_bcs --at vdd=3.0``, then 3.6). Every bench ran to its end, with
no "timestep too small". The locked corners come from the CI run of e810b6f (``.ci/run`` on a
clean clone, 2026-12-23, 16 min 24 s), at each supply and sample that its rows run; the op_codes
row at the locked corners comes from the single-bench runs in the next section.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - Limit
     - ss_cold_bcs
     - tt
     - ss_cold
     - ff_hot
   * - function
     - largest pin error (mV)
     - at most 6
     - 0.1105
     - 0.0915
     - 0.0784
     - 0.0902
   * - settle
     - rise / fall (us)
     - at most 2.5
     - 0.876 / 0.683
     - 1.081 / 0.877
     - 1.362 / 1.119
     - 0.755 / 0.633
   * - startup
     - summer bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99953 / 0.99945
     - 0.99956 / 0.99938
     - 0.99956 / 0.99934
     - 0.99925 / 0.99937
   * - startup
     - pin with VDDD off (V), 3.0 / 3.6 V
     - 0.2 to 0.3
     - 0.2557 / 0.2557
     - 0.2552 / 0.2552
     - 0.2548 / 0.2548
     - 0.2557 / 0.2557
   * - startup_slow
     - summer bias ratio, 3.0 / 3.6 V
     - 0.9 to 1.1
     - 0.99998 / 0.99999
     - 0.99999 / 0.99999
     - 0.99998 / 0.99999
     - 1.00001 / 1.00001
   * - startup_slow
     - pin after the 10 ms ramp (V), 3.0 / 3.6 V
     - 0.2 to 0.3
     - 0.2557 / 0.2557
     - 0.2552 / 0.2552
     - 0.2548 / 0.2548
     - 0.2557 / 0.2557
   * - current
     - supplies and references less the load (uA)
     - at most 500 at tt
     - 409.8
     - 350.9
     - not run
     - not run
   * - levelshift_powerup
     - shifters high of 209, two samples
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - levelshift_powerup
     - release of 11 resets (V), lowest to highest
     - highest at most 2.6
     - 2.30 to 2.38
     - 1.87 to 1.95
     - 1.93 to 1.99
     - 1.83 to 1.93
   * - levelshift_hold
     - shifters lost of 209, two samples
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - op_codes
     - codes of 200 to 247 that left direct Newton iteration
     - none
     - none (18 to 38 iterations)
     - none
     - none
     - none

Before the reset and clock edges were given in four pieces, the settle bench stopped at
ss_cold_bcs at 201 ns, on the reset-release edge, while function, current, startup at 3.0 V and
startup_slow at 3.0 V ran to their end (single-bench runs on the circuit before the power-on
reset). The cause is in Design failures, "The settle bench lost its time step at the reset edge".

Operating points of codes 200 to 247
------------------------------------

The bench op_codes of crossings/dogtap.toml solves the operating point of each code from 200
to 247 from the nodesets alone, as every static bench starts, and ``measure.py ops`` counts the
codes that left direct Newton iteration. With the nodesets that make logic writes from follower
sweeps (single-bench runs, ``signoff sim crossings/dogtap.toml op_codes --corner CORNER``,
2026-12-23):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Took gmin or source stepping
     - Newton iterations
   * - tt
     - 48
     - none
     - 19 to 32
   * - ss_cold
     - 48
     - none
     - 17 to 24
   * - ff_hot
     - 48
     - none
     - 27 to 65

With the typed nodesets that these replace, every one of those codes at tt fell back to dynamic
gmin stepping, about 3,100 iterations each (design review, L7).
