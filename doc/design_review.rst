Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand. The table gives the case, its
severity, the fix taken into the plan and the bench or row of ``signoff/dogtap.toml`` that covers
it. A later reading of the plan added the last three rows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The stages' negative inputs were joined to OUT inside the buffer, so the loop could not be
       broken on the drawn buffer, and the output wire sat outside the loop (0.27 mV per ohm at
       code 1023).
     - serious
     - SENSE port on the buffer and on dogtap_core, joined to OUT at the pin in dogtap.
     - stability bench, which breaks the loop between OUT and SENSE
   * - S2
     - With the decode behind the register, an operating point sees bistable flip-flops and only
       reset defines them, so every operating-point bench would read code 0.
     - serious
     - Register and decode are separate cells. Operating-point and AC benches drive dogtap_core
       and hold the code at the decode inputs through kit inverters.
     - dnl, accuracy, noise and stability benches at their codes; function loads every code
       through the register
   * - S3
     - A self-biased reference gives 0.57 to 0.71 of its typical current at ss_cold, and cmim wcs
       adds 10%, so the slew rate fell to 1.6 to 2 V/us and the step took 2.0 to 2.9 us.
     - serious
     - Settling budgeted at ss_cold with degenerated pairs and 10 uA tails (3 V/us there).
     - settle_rise and settle_fall at ss_cold
   * - S4
     - With feedback at the pin the output pole is gm_out / (C_L (1 + gm_out R)). At 2.6 mS it sat
       at 1.09 times the crossover with 100 pF, leaving 49 degrees at ff_hot.
     - serious
     - gm_out of 3.6 mS at ff_hot, phase margin budgeted there.
     - phase_margin_100p at ff_hot over codes 16, 512 and 1008
   * - S5
     - Matching the summer's folding sources to 0.11% needs 520 um2 per pMOS, whose gate capacitance
       makes a doublet near 7 MHz that costs 10 to 19 degrees.
     - serious
     - The signal mirror is on the pMOS side and its doublet is counted in the phase budget.
     - phase_margin and pin_error rows
   * - S6
     - With VDDA up and VDDD off, both latch nodes of every level shifter rise, both halves of every
       gate conduct, taps are bridged and the pin is undefined.
     - serious
     - OUTB is made from OUT by an hv inverter, and the latch powers up with OUT low and holds
       while VDDD is off.
     - startup bench, which ramps VDDA first and prints the string current and the pin voltage
       with VDDD off (row vddd_off_pin)
   * - S7
     - REFH at 2.75 V with VDDA at 0 V forward-biases the tap-256 gate's p+ into its n-well,
       up to 41 mA through 50 Ohm.
     - serious
     - REFH and REFL must not exceed VDDA + 0.3 V. Every bench ramp brings VDDA up first.
     - the README's absolute ratings until the datasheet exists; ramp order of the startup bench
   * - M1
     - The headroom case used 2.5 V/us, while the plan's 3 V/us needs 422 uA from the output pMOS
       near 2.75 V at ss_cold.
     - minor
     - Output pMOS sized for 422 uA at 0.25 V across it.
     - settle_rise at ss_cold
   * - M2
     - A bias filter for 10 kHz takes 67 to 210 us to settle, while the bias cell alone reads 1.0
       at 50 us, so the start-up figure could hide a starved summer.
     - minor
     - A filter bypass held by the start-up circuit, and the figure read from a summer current
       source with the buffer loading the bias cell.
     - startup row
   * - M3
     - Thirty samples scatter the sigma estimate by about 13%, so 2.5% of seed sets exceed 6 mV at
       the plan's own figures.
     - minor
     - Design target of 3.8 mV for 3 sigma with 1 mV systematic.
     - pin_error rows
   * - M4
     - Faults aimed only at start-up and logic can neither move a model figure nor test the layout.
     - minor
     - Four faults: bias start-up, a stage tail that moves the model's slew, the drawn buffer, the
       logic.
     - the bias start-up fault is planted (startup row); the other three are pending with their parts
   * - M5
     - The kit's rppd model negates its flicker density when the current reverses, so string noise
       can read low.
     - minor
     - A one-unit .noise test picks the orientation, and every string unit uses it. With this
       kit and ngspice the test reads the same positive flicker noise in both orientations.
     - row rppd_unit_flicker (rppd_unit bench)
   * - R1
     - The input pairs are degenerated with rppd too. A reversed degeneration resistor, for example
       after extraction, would subtract its flicker power and let 82 nV/rtHz read as 79.6.
     - serious
     - Every rppd that carries DC current is oriented alike, and the noise bench counts resistor
       flicker generators whose density is negative or undefined.
     - rows rppd_flicker_sign and rppd_flicker_found on the noise bench
   * - R2
     - A 10 us ramp drives enough displacement current through the bias filter capacitors to start
       a cell whose start-up branch is too weak. A microcontroller supply may rise in 10 ms.
     - serious
     - The start-up circuit works from DC. The on-state current comes from a separate operating
       point, and a 10 ms ramp is run at both supply ends and every corner.
     - rows startup (startup bench) and startup_slow (startup_slow bench)
   * - R3
     - Lower codes keep both pair types on with less load current to help the output stage, so
       code 350 at ff_hot with 100 pF can have 3 degrees less margin than code 512.
     - serious
     - Output quiescent current sized without the load's help. A sweep of ten codes from 16 to
       1008 at every corner and both loads found the least margin at codes 144 and 272 (56.3
       degrees at ff_hot with 100 pF, sign-off run of the ten-code stability bench), so the
       stability bench keeps those two codes beside 16, 512 and 1008.
     - rows phase_margin_sweep_10p and phase_margin_sweep_100p
