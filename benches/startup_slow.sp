dogtap slow startup bench
* VDDA ramps in 10 ms with VDDD off, and the pin is read before VDDD comes up

* Sparse 1.3, not KLU: the step across the power-on reset's release can fail its Newton
* iteration, and under KLU the failed iterate went non-finite at ss_cold and 3.0 V, which
* the kit's models never recover from. Sparse recovers with a shorter step.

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
* The run ends before VDDD comes up.
alterparam on = 0
reset
save v(out) @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
tran 1u 10.051m 0 20u
meas tran bias_slow find @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids] at=10.05m
meas tran pin_slow find v(out) at=10.05m
let ratio_slow = bias_slow / $bias_on_value
echo "bias_ratio_slow = $&ratio_slow"
echo "pin_slow_v = $&pin_slow"
.endc
.end
