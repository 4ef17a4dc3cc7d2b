* power-on reset
.subckt por PORB VDDA VSSA

* divider
* Part of the top resistor is rppd, because rhigh falls by 0.23% per kelvin. TAP is then a
* larger share of VDDA when cold, where the detector needs more gate voltage, and the release
* level stays near 1.9 V at every corner.
XR1 VDDA MID VSSA rppd w=0.5u l=6540u ; 3.36 MOhm
XR2 MID TAP VSSA rhigh w=0.5u l=487u ; 1.44 MOhm, sets the share of rppd
XR3 TAP HYS VSSA rhigh w=0.5u l=874u ; 2.58 MOhm, TAP at 0.35 VDDA in reset
XR4 HYS VSSA VSSA rhigh w=0.5u l=208u ; 0.62 MOhm, TAP at 0.40 VDDA once released
XMH HYS POR VSSA VSSA sg13_hv_nmos w=0.45u l=1u ; shorts R4 in reset, far below 0.62 MOhm

* level detector
XMS DET TAP VSSA VSSA sg13_hv_nmos w=0.45u l=4u ; sinks the load current at TAP near 0.74 V
XML DET VSSA VDDA VDDA sg13_hv_pmos w=0.45u l=100u ; 0.1 uA at 1.9 V, outdrives MS at low VDDA
* CD keeps DET with VDDA on a fast ramp, against the channel charge that ML draws from it.
* It also delays the response to a fast dip, so it is kept this small.
XCD VDDA DET cap_cmim w=6u l=6u ; 54 fF, enough for a 1 us ramp

* output chain
XI1N DETB DET VSSA VSSA sg13_hv_nmos w=1u l=1u ; low threshold, DET reads high unless near VSSA
XI1P DETB DET VDDA VDDA sg13_hv_pmos w=0.45u l=4u ; low threshold
XI2N POR DETB VSSA VSSA sg13_hv_nmos w=0.45u l=1u ; small inverter
XI2P POR DETB VDDA VDDA sg13_hv_pmos w=0.9u l=1u ; small inverter
XI3N PORB POR VSSA VSSA sg13_hv_nmos w=2u l=0.45u ; drives 19 shifters
XI3P PORB POR VDDA VDDA sg13_hv_pmos w=4u l=0.45u ; drives 19 shifters

* estimated wire loads
XWTAP TAP VSSA cparasitic c=5f
XWDET DET VSSA cparasitic c=2f
XWDETB DETB VSSA cparasitic c=2f
XWPOR POR VSSA cparasitic c=2f
XWPORB PORB VSSA cparasitic c=40f
.ends por
