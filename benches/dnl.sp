dogtap dnl bench
* Step-by-step levels over three intervals, code held at the decode inputs

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=19

.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

.include benches/common/core.inc

.control
* echo prints six digits, so the levels go to a file at twelve as well
set numdgt=12
set wr_singlescale
set appendwrite
foreach code 19 20 21 22 23 24 511 512 513 514 515 516 1003 1004 1005 1006 1007 1008
  alterparam code = $code
  reset
  op
  echo "level $code $&v(out)"
  echo "refs $&v(refh) $&v(refl)"
  wrdata levels.txt v(out) v(refh) v(refl)
end
.endc
.end
