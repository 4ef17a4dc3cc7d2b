rppd string unit noise in both orientations
.param wunit=7u lunit=2.26u
.param vrefh=2.75 vrefl=0.25 rstring=24k rref=50
.param iunit={(vrefh - vrefl) / (rstring + 2 * rref)}

* forward: current enters terminal 1, as in the string
Ifwd 0 nfwd dc {iunit} ac 1
Xfwd nfwd sfwd 0 rppd w={wunit} l={lunit}
Vsfwd sfwd lfwd 0
Vlfwd lfwd 0 {vdd / 2}

* reverse: current enters terminal 2
Irev 0 nrev dc {iunit} ac 1
Xrev lrev nrev 0 rppd w={wunit} l={lunit}
Vsrev srev lrev 0
Vlrev srev 0 {vdd / 2}

* device temperature in kelvin
Btemp kelvin 0 v=temper+273.15
Rtemp kelvin 0 1meg

.control
set num_threads=1
op
let runit = (v(nfwd) - v(lfwd)) / i(Vsfwd)
let rrev = (v(nrev) - v(lrev)) / abs(i(Vsrev))
let thermal = sqrt(4 * 1.380649e-23 * v(kelvin) * runit) * 1e9
let current = i(Vsfwd) * 1e6
echo "rppd_unit_ohm = $&runit"
echo "rppd_rev_ohm = $&rrev"
echo "rppd_current_ua = $&current"
echo "rppd_thermal_nv = $&thermal"
set thermal_nv = $&thermal

* forward orientation
noise v(nfwd, lfwd) Ifwd dec 1 10 10k
setplot previous
let fwd = onoise_spectrum * 1e9
let fwd10 = fwd[0]
let fwd10k = fwd[3]
echo "rppd_fwd_10_nv = $&fwd10"
echo "rppd_fwd_10k_nv = $&fwd10k"
* flicker power at 10 Hz over the thermal power: negative where the model negates its
* flicker density, so the string's forward orientation must read above 0
let fwd_excess = fwd10 * fwd10 / ($thermal_nv * $thermal_nv) - 1
echo "rppd_fwd_flicker_excess = $&fwd_excess"

* reverse orientation
noise v(nrev, lrev) Irev dec 1 10 10k
setplot previous
let rev = onoise_spectrum * 1e9
let rev10 = rev[0]
let rev10k = rev[3]
echo "rppd_rev_10_nv = $&rev10"
echo "rppd_rev_10k_nv = $&rev10k"
let rev_excess = rev10 * rev10 / ($thermal_nv * $thermal_nv) - 1
echo "rppd_rev_flicker_excess = $&rev_excess"

.endc
.end
