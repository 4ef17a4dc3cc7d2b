dogtap function bench
* Reset, then seven codes loaded through the register

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap.spice
.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param t0=0.5u slot=3u
.param c1=0 c2=16 c3=256 c4=512 c5=768 c6=1008 c7=1023

.include benches/common/supplies.inc
.include benches/common/register.inc

.include benches/common/dogtap.inc

.option method=gear reltol=1e-4
.control
save v(out) v(refh) v(refl)
tran 5n 21.5u

* pin error at the end of each slot
* Every error starts at 1 V and the measures are cleared before each slot, so a
* slot whose measure fails keeps an error that fails the row.
let errors = vector(7) * 0 + 1000
let slotnum = 0
foreach code 0 16 256 512 768 1008 1023
  let tsample = 0.5u + (slotnum + 1) * 3u - 20n
  unlet vout vrefh vrefl
  meas tran vout find v(out) at=$&tsample
  meas tran vrefh find v(refh) at=$&tsample
  meas tran vrefl find v(refl) at=$&tsample
  let errors[slotnum] = abs(vout - vrefl - $code * (vrefh - vrefl) / 1024) * 1000
  let this = errors[slotnum]
  echo "code $code error $&this mV"
  let slotnum = slotnum + 1
end
let worst = vecmax(errors)
echo "error_mv = $&worst"
.endc
.end
