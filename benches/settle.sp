dogtap settle bench
* Full-scale steps loaded through the register, settling at the load node

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap.spice
.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

* reset leaves code 0, then 1023 and back to 0, 8 us each
.param t0=0.5u slot=8u
.param c1=1023 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0

.include benches/common/supplies.inc
.include benches/common/register.inc

.include benches/common/dogtap.inc

.option method=gear reltol=1e-4
.control
save v(load) v(clk) v(vddd)
tran 2n 16.5u 0 5n

* clock edges at the register
let vhalf = v(vddd)[0] / 2
meas tran rise_edge when v(clk)=$&vhalf rise=1
meas tran fall_edge when v(clk)=$&vhalf rise=2
echo "settle_rise_edge $&rise_edge"
echo "settle_fall_edge $&fall_edge"
echo "settle_end 16.5e-6"
echo "settle_band 1.22e-3"
echo "settle_window 0.5e-6"
wrdata settle.txt v(load)
.endc
.end
