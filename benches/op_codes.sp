dogtap operating points of codes 200 to 247
* One operating point a code, each from the nodesets alone, as every static bench starts.
* These codes put the pin at 0.74 to 0.86 V, where the nMOS pairs of the stages start to
* conduct; they are the hardest for the buffer nodesets. measure.py ops reads the log and
* counts the codes that needed more than direct Newton iteration.

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=200

.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

.include benches/common/core.inc

.control
let code = 200
while code <= 247
  alterparam code = $&code
  reset
  echo "op begin $&code"
  op
  rusage totiter
  echo "op end $&code $&v(out)"
  let code = code + 1
end
.endc
.end
