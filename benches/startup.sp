dogtap startup bench
* VDDA ramps first with VDDD off, then VDDD; fast and slow ramps

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

* on = 1 holds every supply at its final value for the on-state solution
.param code=512 tramp=10u on=1
.func codeat(i) {code}

* supplies, VDDA first, references after it, VDDD 55 us after the ramp
VDDA vdda 0 PWL(0 {vdd * on} {tramp} {vdd})
VDDD vddd 0 PWL(0 {vddd * on} {tramp + 55u} {vddd * on} {tramp + 56u} {vddd})
VREFH refh_src 0 PWL(0 {2.75 * on} {tramp} {2.75 * on} {tramp + 2u} 2.75)
VREFL refl_src 0 PWL(0 {0.25 * on} {tramp} {0.25 * on} {tramp + 2u} 0.25)
RREFH refh_src refh 50
RREFL refl_src refl 50

.include benches/common/code.inc

* device, feedback at the pin
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 refh refl out out vdda vddd 0 0 dogtap_core

* pin load
RSERIES out load 100
RLOAD load 0 10k
CLOAD load 0 50p

.option method=gear reltol=1e-4
.control
* on-state summer current from its own solution
op
let bias_on = @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
echo "on-state summer current $&bias_on A"
set bias_on_value = "$&bias_on"

* fast ramp
alterparam on = 0
alterparam tramp = 10u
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

* slow ramp
alterparam tramp = 10m
reset
save @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids]
tran 1u 10.06m 0 20u
meas tran bias_slow find @n.xdut.xbuf.xsummer.xmbl.nsg13_hv_nmos[ids] at=10.05m
let ratio_slow = bias_slow / $bias_on_value
echo "bias_ratio_slow = $&ratio_slow"
.endc
.end
