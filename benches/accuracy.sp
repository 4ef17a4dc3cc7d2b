dogtap accuracy bench
* Pin error at codes 16, 512 and 1008, code held at the decode inputs

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=16
.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

.include benches/common/core.inc

.control
* error against the line through the reference pins
op
let error = (v(out) - v(refl) - 16 * (v(refh) - v(refl)) / 1024) * 1000
echo "error_16_mv = $&error"

alterparam code = 512
reset
op
let error = (v(out) - v(refl) - 512 * (v(refh) - v(refl)) / 1024) * 1000
echo "error_512_mv = $&error"

alterparam code = 1008
reset
op
let error = (v(out) - v(refl) - 1008 * (v(refh) - v(refl)) / 1024) * 1000
echo "error_1008_mv = $&error"
.endc
.end
