dogtap noise bench
* Output noise at the pin, code 512

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=512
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
op

* density and integral from 100 Hz to 100 kHz, 20 points a decade
noise v(out) VREFH dec 20 100 100k
setplot noise1
let density = onoise_spectrum[40] * 1e9
let frequency_40 = frequency[40]
echo "density taken at $&frequency_40 Hz"
echo "density_10k_nv = $&density"
setplot noise2
let integrated = onoise_total * 1e6
echo "integrated_uv = $&integrated"

* every generator's share at 10 kHz, for the resistor flicker check
noise v(out) VREFH lin 1 10k 10k 1
setplot noise3
print all > noise_parts.txt
.endc
.end
