dogtap current bench
* Supply and reference current at code 512, less the load current

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap.spice
.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param t0=0.5u slot=8u
.param c1=512 c2=512 c3=512 c4=512 c5=512 c6=512 c7=512

.include benches/common/supplies.inc
.include benches/common/register.inc

.include benches/common/dogtap.inc

.option method=gear reltol=1e-4
.control
save v(out) v(load) i(VDDA) i(VDDD) i(VREFH) i(VREFL)
tran 5n 6u

* currents delivered, averaged after the code has settled
meas tran ivdda avg i(VDDA) from=5u to=6u
meas tran ivddd avg i(VDDD) from=5u to=6u
meas tran irefh avg i(VREFH) from=5u to=6u
meas tran irefl avg i(VREFL) from=5u to=6u
meas tran out_v avg v(out) from=5u to=6u
meas tran load_v avg v(load) from=5u to=6u
let supply = -1e6 * (ivdda + ivddd)
let refs = -1e6 * irefh + 0.5e6 * (abs(irefl) - irefl)
let load_current = 1e6 * (out_v - load_v) / 100
echo "supplies $&supply uA, references $&refs uA, load $&load_current uA"
let total = supply + refs - load_current
echo "total_ua = $&total"
.endc
.end
