dogtap noise bench
* Output noise at the pin, code 512

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=512
.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

.include benches/common/core.inc

.control
* The index source is the noise input. It reaches the DUT only through the
* code bits, which have no small-signal path, so its AC value changes nothing.
alter VINDEX ac = 1
op

* density and integral from 100 Hz to 100 kHz, 20 points a decade
noise v(out) VINDEX dec 20 100 100k
setplot noise1
let density = onoise_spectrum[40] * 1e9
let frequency_40 = frequency[40]
echo "density taken at $&frequency_40 Hz"
echo "density_10k_nv = $&density"
setplot noise2
let integrated = onoise_total * 1e6
echo "integrated_uv = $&integrated"

* every generator's share at 10 kHz, for the resistor flicker check
noise v(out) VINDEX lin 1 10k 10k 1
setplot noise3
print all > noise_parts.txt
.endc
.end
