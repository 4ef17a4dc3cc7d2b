Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand. The table gives the case, its
severity, the fix taken into the plan and the bench or row of ``signoff/dogtap.toml`` that covers
it. A later reading of the plan added the rows R1 to R3. The rows L1 to L7 come from a
reading of the first whole circuit and from runs of it beyond the locked corners. The power-on
reset that answers L1 changed the architecture, so it was read again by a reviewer who had no
part in it, who ran decks of one reset and 19 shifters to confirm each case (rows P1 to P5).
The summer's new bias replicas and slew clamps (L2, L3) were read in the same way, with two
single-bench runs on copies of the circuit (rows S1 to S5).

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
   * - L1
     - Each level shifter alone at ff_hot, VDDA rising in 10 ms with VDDD at 0, under mismatch:
       about 6% came up with OUT high. The skewed latch decides near VDDA = 0.36 V in weak
       inversion, where mismatch and nMOS leakage at 105 C outweigh its 2:1 pull-ups. A wrong
       even-tree shifter moves the pin by 0.2 to 0.3 V until VDDD comes up.
     - serious
     - A power-on reset (por) senses VDDA through a resistor divider as a DC level and holds every
       shifter at code 0 until VDDA reaches 1.83 to 1.99 V, then releases it. The shifter is a
       static latch with weak nMOS keepers and no skew. The levelshift_powerup bench counts 0 of
       209 high at tt, ss_cold and ff_hot (two samples each). A copy of the bench with the
       first, skewed latch and no reset counts 10 of 209 high at ff_hot (seed 1), so the bench
       sees the fault it guards. A copy with the new latch and the reset held inactive counts 0
       at ff_hot (seed 2) and at ss_cold (seed 1): the off current and capacitance of the reset
       pMOS already lean each latch toward OUT low, and the reset makes that state certain
       rather than a matter of leakage.
     - rows levelshift_powerup and por_release_high (levelshift_powerup bench); row
       slow_ramp_pin (startup_slow bench, pin after the 10 ms ramp with VDDD off)
   * - L2
     - The summer's lower cascodes XMCNL and XMCNR sat inside triode at ff_hot at the top codes
       (Vds 0.165 to 0.18 V against Vdsat 0.19 to 0.205 V), and at tt and ss_cold the fold sinks
       kept 43 to 45 mV and the signal mirror 33 to 40 mV above Vdsat at code 1023, where the
       mirror carries 60 uA. The lone diodes under CN and CP did not follow the corners, so the
       fold sources sat at 0.30 V at ss_cold and 0.41 V at ff_hot.
     - moderate
     - The fold sinks run at gm/ID 10 (400 um by 12 um, from gm/ID 6 at 24 um), the lower
       cascodes at gm/ID 18 and the upper at gm/ID 12, both at the 40 uA they carry at one end
       of the range. CN and CP come from replicas of the sink-and-cascode and mirror-and-cascode
       stacks: a copy of the sink or mirror device 1.1 times its share runs in triode, a copy of
       the cascode at the cascodes' density sits on it, and an rppd drop of 135 mV (170 mV on
       the mirror side) between them sets the margin. The least margin of the summer's
       signal-path devices is now 68 to 95 mV at tt and ss_cold and 39 mV at ff_hot with 3.0 V
       (the mirror at code 1023), against 38, 34 and -40 mV before, and the replicas' current
       copies are long for matching (S1). The sinks' current match falls from 0.085% to 0.145%
       at the same area, so pin_error_1008 at ss_cold moves from -3.61 to -4.21 mV, and their
       larger gm raises the noise at 10 kHz from 41.5 to 45.7 nV/rtHz at ff_hot (CI runs of
       e810b6f and bfe8d45).
     - row summer_saturation (margins bench, at least 30 mV at 3.0 and 3.6 V at every corner);
       margins at every crossing (Crossings, "Saturation margins"); rows pin_error_16,
       pin_error_512 and pin_error_1008 for the sinks' match
   * - L3
     - The rising step from 0 to 1023 overshot by 111 mV at ff_hot and by under 0.1 mV at tt and
       ss_cold, although the small-signal margin there is 62 degrees.
     - moderate
     - In a rising full-scale slew the pMOS pairs put the whole 40 uA of the left sink into FBL,
       so the left branch and the signal mirror cut off, and the nMOS pairs pulled FTL and FTR
       down to about 0.3 V. The overshoot came while the mirror nodes recovered by almost 3 V at
       the end of the slew, fastest at ff_hot. By the same sums the falling slew keeps 80 uA in
       the mirror, and its undershoot was 1.85 mV (S4). The headroom repair of L2 alone left
       67 mV. Two stacked pMOS diodes from VDDA to each summing node (4 um by 1 um) now hold it
       within about 2.9 V of VDDA during the slew and draw 0.5 nA at ff_hot in normal
       operation. The overshoot is 0.04 mV at ff_hot on the rise and 2.4 mV on the fall, and
       under 0.05 mV at tt and ss_cold.
     - rows settle_overshoot_rise and settle_overshoot_fall (settle bench, at most 25 mV, 1% of
       the step); settle at every crossing (at most 3.7 mV, ff_hot_low, fall)
   * - L4
     - The bias filter resistors RP and RN were rppd, 0.5 um by 15,670 um each (8 MOhm), so the
       filter took about 15,670 um2 of resistor body, 30% of the area of all devices.
     - minor
     - RP and RN are rhigh, 0.5 um by 3,932 um each (12.7 MOhm typical), 3,932 um2 for both. The
       length is set at ff_hot, where rhigh is lowest (8.0 MOhm), to hold the design capacitance
       of 10 pF under 2 kHz. The capacitors are unchanged. Neither resistor carries DC current,
       so the wider spread of rhigh (0.63 to 1.45 of typical) moves only the pole: 0.88 kHz at
       tt, 0.62 kHz at ss_cold and 1.38 kHz at ff_hot on PF (0.92, 0.65 and 1.44 kHz on NF),
       against 1.28 to 1.51 kHz with rppd (AC runs of the cell by sizing/size_bias.py).
     - rows noise_10k (39.14 nV/rtHz at tt, 41.46 at ff_hot, as with rppd), noise_integrated,
       rppd_flicker_sign and rppd_flicker_found (281 generators, as before, since rhigh has the
       same body flicker generator), startup, vddd_off_pin, startup_slow, slow_ramp_pin and
       supply_current. Single-bench runs: noise at tt and ff_hot, startup at tt and ss_cold at
       3.0 and 3.6 V, startup_slow and current at tt
   * - L5
     - XCP and XCN were commented 10 pF and read 12.8 to 13.9 pF over the corners, and the dnl
       bench printed the pin to 10 uV (0.004 LSB).
     - minor
     - The comments give 12.8 to 13.9 pF and a pole near 1.4 kHz. The dnl bench writes its
       levels at twelve digits to a file, which the measurement checks against the log.
     - measurement tests (dnl precise levels); row dnl
   * - L6
     - The settle bench stopped with "timestep too small" at the reset-release edge under KLU at
       ss with fast passives, -40 C and 3.0 V.
     - moderate
     - The reset ramp had breakpoints only at its ends, so the step grew to 0.5 ns inside the
       edge and Newton failed on it. Under KLU the failed iterate went non-finite and the kit's
       OSDI models, which restart from the last iterate, never recovered. The reset and clock
       edges are now given in four pieces, so that ngspice breaks the step at every quarter of
       an edge. Tolerances and solver are unchanged. The power-on reset added an edge of the
       same kind inside the 10 ms ramps: its release. A step of up to 20 us ran into it and
       stopped startup_slow at tt and ss_cold at 3.0 V, or latched a shifter high at
       ss_cold_bcs; startup_slow and levelshift_powerup now hold their step to 2 us.
     - every transient bench at ss_cold_bcs in the crossings configuration (table in Crossings)
   * - L7
     - Codes 200 to 247 at tt fell back to dynamic gmin stepping (about 3,100 iterations),
       because the typed buffer nodesets put the nMOS pairs' tail and source nodes 0.14 V high.
     - minor
     - benches/buffer_nodeset.py, run by make logic, sweeps the bias cell and buffer as a
       follower at every locked corner and at 3.0, 3.3 and 3.6 V, and writes each node as a
       curve of the output level. The deck blends the corners by vddd and the supplies by vdd;
       no buffer or bias value is typed any more, so a change of size changes the nodesets at
       the next build. A first version swept each corner at its own supply only and left the
       startup benches' on-state operating point at 3.0 V at tt and ff_hot without a solution
       (Design failures, "Codes near 0.8 V fell back to gmin stepping").
     - bench op_codes of crossings/dogtap.toml: codes 200 to 247 converged directly at tt,
       ss_cold and ff_hot, none took gmin stepping (Crossings, "Operating points of codes 200
       to 247"); every bench of the CI run starts from these nodesets
   * - P1
     - With VDDA up and VDDD off, a shifter holding OUT high kept QB low only by the off current
       of its input pull-down, against the reset pMOS and the pull-ups. Without keepers, 2 of
       209 lost their state at ff_hot and drew 5 mA from VDDA.
     - serious
     - nMOS keepers of 0.3 um by 12 um make the latch static. They sink 0.66 uA at ff_hot
       against 72 pA of leakage and slow the worst flip at ss, -40 C, 3.6 V and VDDD 1.08 V to
       6 ns, inside the 20 ns of the settling budget.
     - row levelshift_hold (levelshift_hold bench, 209 shifters, 0 lost at every corner)
   * - P2
     - The release level follows the nMOS threshold of the detector: 1.38 to 1.46 V at ff with
       slow passives, 105 C and 3.6 V (three seeds), against 1.83 to 1.99 V at the locked
       corners and 2.30 to 2.36 V at ss_cold_bcs on the 10 ms ramp.
     - minor
     - No change. Every shifter still came up low, and with the keepers a latch released at
       1.4 V holds its state or takes the input's, so an early release does no harm. The level
       that matters is the highest, which must stay below the least VDDA of 3.0 V.
     - row por_release_high (at most 2.6 V); the crossing itself is run in the next crossings
       table
   * - P3
     - The keepers raise the VDDD level at which a shifter follows its input, from 0.71 to 0.73 V
       to 0.82 to 0.85 V at ss, -40 C, 3.6 V. At the switch the 19 shifters drew a peak of 0.83 mA
       (1.05 mA at ff_hot) for about 20 ns.
     - minor
     - No change. The margin to VDDD = 1.08 V is 0.23 V, and the overlap of the gate halves is no
       longer than in a normal switch.
     - reviewer's VDDD ramp decks at ss_cold with 3.6 V and at ff_hot
   * - P4
     - A code held with VDDD off survives, but the register comes up undefined with VDDD, and the
       shifters follow it from about 0.62 V (ff_hot) to 0.85 V of VDDD.
     - minor
     - The README's Power-up section asks for RST_N low while VDDD comes up, or a reload of the
       code.
     - reviewer's VDDD cycle decks; no bench of the project powers VDDD down
   * - P5
     - A brown-out of VDDA to 1.5 V resets or keeps the code depending on the corner and the
       length of the dip (kept for 1 us at ss_cold, reset for 10 us; kept for 10 us at ff_hot,
       reset for 1 ms; reset for every length at ss_cold_bcs). All 19 shifters always went the
       same way, and no partial reset pulse was seen.
     - none
     - No change. The README states that a dip to 1.0 V or lower resets the code and one that
       stays above 1.7 V keeps it, and that a dip in between may do either.
     - reviewer's dip decks only; no bench of the project runs a dip
   * - S1
     - The triode point of the mirror replica XMPM is set by the ratio of two 2.5 uA copies of
       3.75 um by 2 um (sigma of the ratio 3.2 to 4.0%), so its 10% of headroom was 2.1 to
       2.6 sigma from saturation. In the reviewer's margins run at ff, 105 C, 3.0 V with the
       copies offset, CP rose 59 mV at -3 sigma and put the mirror 7 mV into triode, and at
       +3 sigma XMCPR sat 29 mV into triode at code 0. The nominal margins bench saw none of it.
     - moderate
     - The copies under both replicas are four times as long (12.8 um by 8 um nMOS, 29.3 um by
       4 um pMOS), with the widths read from the gm/ID tables at the diodes' VGS, because a long
       copy of the same W/L carried 16% more (nMOS) or 23% less (pMOS) current. By the kit's
       matching figures the ratio's sigma falls to about 1.0% (nMOS) and 0.6% (pMOS). The new
       row summer_saturation_mismatch holds the summer's least margin, mean - 3 sigma of ten
       samples at 3.0 V, at 0 or more: 21.2 mV at ff_hot (sigma 5.3 mV), with 4.9 and 4.2 mV of
       sigma at tt and ss_cold.
     - row summer_saturation_mismatch (margins bench, ten samples at each corner, 3.0 V)
   * - S2
     - The CN replica depends in the same way on XMPC against XMPF (5.75 um by 1 um, sigma of
       the ratio 2.4 to 3.1%). At -3 sigma the sinks kept 23 mV at ff, 105 C, 3.0 V, and at
       +3 sigma XMCNL kept 27 mV. Nothing left saturation and the pin moved by under 0.03 mV.
     - minor
     - The same long copies as S1.
     - row summer_saturation_mismatch
   * - S3
     - With the new summer the settle bench at ss_cold_bcs stopped at 8.4996 us, inside the data
       edges before the fall. The same bench with the old summer ran to its end (0.876 and
       0.683 us), so the new summer made the bench fragile. The part of the summer that does it
       was not isolated.
     - minor
     - The data edges are given in four pieces, like the reset and clock edges (Design
       failures, "The settle bench lost its time step at a data edge").
     - settle at ss_cold_bcs in the crossings configuration (Crossings)
   * - S4
     - The fall's undershoot at the load was already 1.85 mV at ff_hot before the change and is
       2.4 mV there and 3.7 mV at ff, 105 C, 3.0 V after it, with or without the clamps.
     - minor
     - No change. In the falling slew the right lower cascode cuts off and FBR rises to about
       1.35 V, and the stages' inputs pull REF0 34 mV below its level through the tree's
       resistance. Both recover within 0.4 us, and the fall settles in 0.67 us there (a copy of
       the settle bench that saves the inner nodes, at ff_hot_low).
     - rows settle_overshoot_fall (at most 25 mV) and settle_fall
   * - S5
     - The shunt of 1 TOhm (rshunt) in the follower sweep set the clamp nodes KL and KR from
       leakage alone (KL at 2.568 V at ss_cold against 2.844 V in the circuit), and it would let
       a truly floating node of a later edit pass the sweep.
     - minor
     - The shunt is removed. With the clamps in place the sweep converges at every corner and
       supply without it.
     - make logic (the follower sweeps at 3.0, 3.3 and 3.6 V at every locked corner)
   * - U1
     - On a fast VDDA ramp the unbiased output stage lifts the pin far above VREFL in reset;
       the pin reaches its code well after the references.
     - minor
     - The README's Power-up section says so, asking for 50 us.
     - startup bench

Cases that held in the same review: power-up with VDDD off at tt, ss_cold, ff_hot and four
crossings on both ramps (10 us and 10 ms), three seeds, 0 of 19 high in 42 runs; VDDD up first
with alternating inputs, where exactly the expected shifters came up high after the release at
every corner; a step of VDDA from 3.0 to 3.6 V in 1 ns to 100 ns, which moved the detector node by
at most 0.125 V and left PORB and the code alone; the reset's own current, 0.65 uA at ss_cold
and 1.02 uA at ff_hot for a reset and 19 shifters at rest.

Cases that held in the review of the summer: both replica stacks are fed forward from IBN and
IBP and have no loop, so no second state, and on a ramp the copy with the lower Vds leaves
saturation first, which moves the ratio to the safe side; the clamps see 0.35 to 0.40 V from
VDDA at every code and corner and leak 0.34 to 0.77 nA, left and right within 20 pA of each
other, under 1 uV at the pin; noise at the crossings stays at 38 to 52 nV/rtHz, since the noise
of CN and CP is common to both cascodes; and the margins change monotonically between the
bench's codes, so the codes it skips are bounded by those it visits. The review did not cover a
mismatched 10 ms ramp, extraction or supply rejection.
