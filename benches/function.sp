dogtap function bench
* Reset, then seven codes loaded through the register

.include spice/dogtap.spice
.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param t0=0.5u slot=4u
.param c1=0 c2=16 c3=256 c4=512 c5=768 c6=1008 c7=1023

.include benches/common/supplies.inc
.include benches/common/register.inc

.include benches/common/dogtap.inc

.option method=gear reltol=1e-4
.control
save v(out) v(refh) v(refl)
tran 5n 28.5u

* pin error at the end of each slot
let worst = 0
let slotnum = 0
foreach code 0 16 256 512 768 1008 1023
  let slotnum = slotnum + 1
  let tsample = 0.5u + slotnum * 4u - 20n
  meas tran vout find v(out) at=$&tsample
  meas tran vrefh find v(refh) at=$&tsample
  meas tran vrefl find v(refl) at=$&tsample
  let error = (vout - vrefl - $code * (vrefh - vrefl) / 1024) * 1000
  echo "code $code error $&error mV"
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo "error_mv = $&worst"
.endc
.end
