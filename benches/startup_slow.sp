dogtap slow startup bench
* VDDA ramps in 10 ms with VDDD off, and the pin is read before VDDD comes up

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

* on = 1 holds every supply at its final value for the on-state solution
.param code=512 tramp=10m on=1
.func codeat(i) {code}

.include benches/common/ramp.inc
.include benches/common/code.inc

.include benches/common/core.inc

.option method=gear reltol=1e-4 trtol=1
.control
* on-state summer current from its own solution
op
let bias_on = @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
echo "on-state summer current $&bias_on A"
set bias_on_value = "$&bias_on"

* slow ramp
* The truncation tolerance is tightened, because otherwise the time step
* collapses at the string's top node near VDDA = 0.5 V.
* The step is held to 2 us, as in the levelshift_powerup bench: the power-on reset's
* release is a regenerative edge of a few nanoseconds, and a step of up to 20 us ran into
* it, failed Newton and lost the run ("timestep too small", tt and ss_cold at 3.0 V) or
* landed a level shifter latch in its other state (pin at 1.5 V, ss_cold_bcs at 3.0 V).
* The run ends before VDDD comes up.
alterparam on = 0
reset
save v(out) @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
tran 1u 10.051m 0 2u
meas tran bias_slow find @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids] at=10.05m
meas tran pin_slow find v(out) at=10.05m
let ratio_slow = bias_slow / $bias_on_value
echo "bias_ratio_slow = $&ratio_slow"
echo "pin_slow_v = $&pin_slow"
.endc
.end
