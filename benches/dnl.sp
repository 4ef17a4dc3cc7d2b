dogtap dnl bench
* Step-by-step levels over three intervals, code held at the decode inputs

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=19

.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

* device, feedback at the pin
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 refh refl out out vdda vddd 0 0 dogtap_core

* pin load
RSERIES out load 100
RLOAD load 0 10k
CLOAD load 0 50p

.control
foreach code 19 20 21 22 23 24 511 512 513 514 515 516 1003 1004 1005 1006 1007 1008
  alterparam code = $code
  reset
  op
  echo "level $code $&v(out)"
  echo "refs $&v(refh) $&v(refl)"
end
.endc
.end
