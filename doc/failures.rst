Design failures
===============

Each entry gives what failed, its cause and the fix. The runs named are single benches at the
typical corner unless stated.

Operating points of the whole DAC took thousands of iterations
--------------------------------------------------------------

The first dnl bench took 36 s for each operating point and ten minutes for 18 codes, and one code
fell through gmin and source stepping into a transient operating point. The kit's MOS models carry
no Newton limiting, so every high-gain part (the kit's logic cells with their stacked inputs, the
level shifter latches, the summer's floating current source and the bias cell) sent Newton away
from zero, and the dynamic gmin stepping that rescued it cost about 2,400 iterations of the whole
netlist. Each block alone converged, and only the complete DAC was slow.

The fix is a starting point for every operating point. synth/synth.py writes nodesets for every
net and every internal node of the register and decode cells, by switch-level evaluation of the
kit's transistor netlists: from the code for the decode, and from the reset state for the
register. A node that a rail reaches only through a device of the other kind starts a threshold
short of the rail, and a floating node starts at the rail of the devices around it, because
nodesets that were right to 0.2 V still left code 1008 at ss_cold in gmin stepping.
benches/common/core_nodeset.inc adds the level shifter outputs, the bias cell and the buffer,
from converged operating points at tt and ss_cold and along the expected output level. Operating
points now converge directly in about 60 iterations, and any that does not still falls back to
gmin stepping, which gives the same solution. A dc sweep from code to code was tried as well and
failed at the major carry from 511 to 512, even through every fallback, so the benches solve each
code from its own starting point.

At ss_cold the first sign-off run found the initial operating point of the transient benches
failing outright, and the function bench then printed an error of 0 mV from no measurement at
all. The function bench now starts every error at 1 V and clears its measures before each slot,
so that a missing measurement fails the row, and the register benches get the nodesets of the
register and of the core at reset.

Kit cells inside the synthesised netlists were missing
------------------------------------------------------

With the logic netlists given to the sign-off tool as plain netlists, it added no kit cells below
them and ngspice stopped at the first unknown subcircuit. The netlists are now given as the
schematics of the register and decode cells, and the tool adds the kit cells that they use.

Summer bias read through a device probe needs schematic cells
--------------------------------------------------------------

The startup bench reads the current of a summer fold source with an @ probe. The sign-off tool
accepts device probes only where every cell of the bench has a schematic, and refused the run
while the logic was given as a netlist. Giving the logic netlists as schematics fixed it.

The bias cell started without its start-up circuit
--------------------------------------------------

In the first cut of the bias cell, the core came on with the start-up device cut. On a 10 ms ramp,
leakage through P2 started it near 1.1 V, and on a 10 us ramp the capacitance of the filter
resistor RP to the substrate did. A cell that starts by accident can also stay off by accident,
and the planted start-up fault could not have been caught. LK now holds D at G while the start-up
node is high, so leakage can't start the core, and RP sits over an n-well on VDDA, so its
capacitance pulls toward VDDA instead of ground. With the start-up device cut, the cell now stays
off on both ramps, at both supply ends and every corner (block runs in its own testbench).

The pMOS input pairs lost a quarter of their Gm to body effect
--------------------------------------------------------------

With the pMOS pair bulks on the tail node, body effect cut each degenerated pair's Gm from about
17 to 13 uS, which slowed the end-region loop near the lower reference. Each pMOS now has its bulk
on its own source, which needs a separate n-well for each device in the layout.

The output quiescent current reads above its budget
---------------------------------------------------

The class-AB output was planned at 100 uA and reads 139 uA at mid-scale without load (buffer block
test at the typical corner). The finger ratio gives 120 uA, and channel-length modulation of the
0.45 um output devices against their one-finger replicas adds the rest. It was kept, because the
phase margin at ff_hot with 100 pF near 0.7 V needs it with the load current's help removed: 17
fingers give about 98 uA and 51.8 degrees, too little room for extraction. The supply current row
still has margin.

The slow supply ramp lost its time step
---------------------------------------

The 10 ms VDDA ramp of the startup_slow bench stopped with "timestep too small" at the top node of
the string, near VDDA = 0.5 V at 3.6 V, and a second time when VDDD came up at 3.0 V. The bench
now holds the step to 5 us, tightens the truncation tolerance (trtol=1) and ends before VDDD
comes up, which its figure doesn't need.

The fast start-up ramp lost its time step at ss_cold
----------------------------------------------------

The startup bench at ss_cold stopped with "timestep too small" at the reference node REFH 3 us into
the 10 us VDDA ramp, at both supply ends, so the startup and vddd_off_pin rows had no value there
and the planted start-up fault could catch nothing. The bench now uses the truncation tolerance of
the slow ramp (trtol=1); the rows read 0.99934 to 0.99956 and 0.2548 V at ss_cold (one-corner run
of the startup bench).

The whole CI run took 35 minutes
--------------------------------

The first CI run on record took 2102 s, over its 30 minutes, and the accuracy bench took most of
it. Two causes were found by timing one sample's deck alone. Under mismatch at ss_cold no
operating point converged directly: the latch nodes inside the level shifters had no nodeset, and
each code fell back to gmin stepping (4920 iterations, 177 s for the three codes). With nodesets on
those nodes the same operating point takes 13 iterations. And with the Sparse 1.3 solver each
iteration that holds the 500 nodesets cost about 0.2 s, against 6 ms for a free one; with KLU one
tt sample takes 22 s instead of 50 s, with the same figures. The benches now use KLU, except the
noise and rppd_unit benches, since ngspice has no noise analysis with KLU. The next whole CI run
on a clean clone took 8 min 49 s, with the same figures.

A level shifter came up with OUT high
-------------------------------------

The first level shifters set their power-up state by skew alone: the QB side of the latch had
twice the pull-up and a coupling capacitor to VDDA. At ff, 105 C and 3.6 V, on a 10 ms VDDA ramp
with VDDD off, about 6% of mismatched shifters came up with OUT high, because the latch decides
near VDDA = 0.36 V in weak inversion, where mismatch and leakage outweigh the skew (design
review, L1). No bench showed it, because none ramped under mismatch. The fix is a power-on reset
that senses VDDA as a DC level and holds every shifter at code 0 until VDDA is up, and a static
latch without skew. The levelshift_powerup bench ramps 209 mismatched shifters under 11 resets.

Latches flipped at the reset's release in the power-up bench
------------------------------------------------------------

With the keepers in place, the power-up bench with a 10 us maximum step counted 9 and 22 shifters
high at tt and 17 at ss_cold. The solver stepped over the onset of a release edge in a step of
about 0.16 us, and Newton settled some latches of that reset in their other state. A deck of one
reset and 19 shifters reproduced it at ss. With a 1 us or 2 us maximum step the count was 0 and
the step across every edge was under 1.2 ns. The bench holds its step to 2 us, at about 2.5 times
the points. Extra breakpoints around the release cost more than the cap (17,089 points against
5,201).

The hold check's operating point lost every latch
-------------------------------------------------

An operating point with nodesets on the latch nodes fell back to dynamic gmin stepping at ss,
-40 C and settled every latch near mid-rail (40 of 40 lost), although a keeper sinks 0.86 uA
against femtoamperes of leakage there. The hold bench sets its states with `.ic` and reads them
after a 3 ms transient.

The settle bench lost its time step at the reset edge
-----------------------------------------------------

At ss with fast passives (-40 C, 3.0 V) the settle bench stopped at 201 ns with "timestep too
small" at rst_n. The reset ramp had breakpoints only at its ends, so the step grew to 0.5 ns inside
the edge and Newton failed on it. Under KLU the failed iterate went non-finite (the matrix at the
stop held NaN in 50,450 of 76,074 entries), and the kit's OSDI models, which restart from the last
iterate, never recovered. Sparse failed the same step and recovered. Whether KLU's iterate goes
non-finite depends on rounding alone: the register alone, the core without the buffer and the
edge moved to 250 ns all passed. The reset and clock edges are now given in four pieces each, so
ngspice breaks the step at every quarter of an edge.

Codes near 0.8 V fell back to gmin stepping
-------------------------------------------

At tt, codes 200 to 247 took dynamic gmin stepping, about 3,100 iterations each. The buffer
nodesets were typed from earlier runs through three output levels, and they set the nMOS pairs'
tail and source nodes 0.14 V high where the pairs start to conduct. Removing them did not help
(code 200 still took 3,135 iterations). A script that sweeps the bias cell and buffer as a
follower at every locked corner and writes the nodesets as curves of the output level, blended
by vddd, converged those codes directly in 19 to 32 iterations at tt. On the circuit with the
power-on reset, the same nodesets left the on-state operating point of the startup benches at
3.0 V without a solution at tt and ff_hot, where dynamic gmin, true gmin and source stepping all
failed (first CI run with the reset). Each corner had been swept at its own VDDA alone, so at
3.0 V the tt and ff_hot curves, written from VDDA down, put the nodes that follow the output
level on the VDDA side (the pMOS pairs' tails and sources) 0.3 and 0.6 V from where they
settle. The script now sweeps every corner at 3.0, 3.3 and 3.6 V and the
deck interpolates in vdd; the startup bench at 3.0 V then converged at tt and ff_hot, and codes
200 to 247 converged directly at every locked corner.

The slow ramp lost its step at the reset's release
--------------------------------------------------

In the first CI run with the power-on reset, startup_slow at ss_cold and 3.0 V stopped with
"timestep too small" at REFH 6.55 ms into the ramp, where VDDA passes the reset's release level.
The release is a regenerative edge a few nanoseconds long inside a ramp of milliseconds, and the
Newton iteration of the step across it failed. Under KLU the failed iterate went non-finite, as
at the reset edge of the settle bench. startup_slow was first moved to Sparse 1.3, which recovered
with a shorter step and ran to its end there (single-bench run, bias ratio 0.99998, pin 0.2548 V).
That was the one corner's cure: in the next CI run (on the typed nodesets) Sparse stopped the same
way at tt and at ss_cold, both at 3.0 V (6.39 and 6.55 ms), and at ss_cold_bcs and 3.0 V it ran
to its end with one shifter latched high, the pin at 1.5 V instead of 0.256 V (make crossings,
2026-12-23). The levelshift_powerup bench had met the same edge first: there a step of 10 us ran
into the onset of the release and Newton landed latches in their other state, and a 2 us limit
cured it. The cause is the step that enters the release: up to 20 us, against an edge of a few
nanoseconds. startup_slow now holds its step to 2 us, on KLU again; it ran to its end with the
pin at 0.2552 V (tt), 0.2548 V (ss_cold) and 0.2557 V (ss_cold_bcs), all at 3.0 V (single-bench
runs, about 140 s each).

The first cascode replica tracked the corners the wrong way
-----------------------------------------------------------

The first replica under CN had its cascode copy at about seven times the cascodes' current
density and no resistor, so that the difference of the two gate voltages set the fold sources'
margin. With the sinks at gm/ID 8 the fold sources sat 18 mV below Vdsat at tt and 37 mV below
at ss_cold, and 19 mV above at ff_hot (margins bench, tt, ss_cold and ff_hot). The densely
driven copy is near its temperature-stable point while the cascodes are in weak inversion, so
the difference fell from 0.14 V at ff_hot to 0.06 V at ss_cold. The replica now matches the
cascodes' density at 40 uA and takes the margin from an rppd drop, which follows the bias
current, so the fold sources keep 75 to 94 mV above Vdsat at the three corners.

Wider upper cascodes squeezed the output-side cascode at code 0
---------------------------------------------------------------

Doubling XMCPL and XMCPR to 72 um lowered their VSG, so with the old lone CP diode the mirror
took more of the drop and XMCPR kept 11 mV above Vdsat at code 0 at ff_hot, where the output
pMOS gate leaves the least room. CP now comes from a mirror-and-cascode replica like CN, which
leaves XMCPR 64 mV at ff_hot (margins bench).

The follower sweep found no first operating point
-------------------------------------------------

With the replica stacks in the summer, the follower sweep of benches/buffer_nodeset.py failed at
ss_cold and 3.6 V: its first point starts from zero, and gmin stepping, source stepping and the
transient operating point all gave up ("singular matrix" at the zero resistor node ZN, then
"timestep too small" at the bias cell). A shunt of 1 TOhm from every node (option rshunt) lets
it converge. The sweep only writes starting points, and every bench still solves its own
operating point without the shunt.

The settle bench lost its time step at a data edge
--------------------------------------------------

After the summer repair, the settle bench at ss_cold_bcs (ss, fast passives, -40 C, 3.0 V)
stopped at 8.4996 us with "timestep too small" at REFH, inside the 2 ns data edge that takes DIN
from 1023 to 0, while the same bench had passed there on the circuit before. The data edges
still had their two corners only, the case that the reset and clock edges had been mended for.
They are now given in four pieces as well, and the bench at ss_cold_bcs settles in 0.863 and
0.678 us. Function, settle and current, which load their codes through the register, gave the
same figures with the new edges at the other crossings.
