dogtap startup bench
* VDDA ramps in 10 us with VDDD off, then VDDD comes up

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

* on = 1 holds every supply at its final value for the on-state solution
.param code=512 tramp=10u on=1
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

* ramp
alterparam on = 0
reset
save v(out) i(VREFH) @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
tran 20n 80u 0 50n
meas tran bias_fast find @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids] at=60u
meas tran pin_off find v(out) at=60u
meas tran string_off find i(VREFH) at=60u
meas tran pin_on find v(out) at=80u
let ratio = bias_fast / $bias_on_value
let string_ua = -1e6 * string_off
echo "bias_ratio = $&ratio"
echo "pin_off_v = $&pin_off"
echo "string_off_ua = $&string_ua"
echo "pin_on_v = $&pin_on"

.endc
.end
