* 1.2 V to 3.3 V level shifter
.subckt levelshift IN OUT OUTB PORB VDDD VDDA VSSA

* input complement on the core supply
XINV INB IN VDDD VSSA sg13g2_inv_1

* pull-downs, sized to win against the latch at VDDD = 1.08 V, ss, -40 C
XMN1 QB IN NR VSSA sg13_hv_nmos w=2u l=0.45u
XMN2 Q INB VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* power-on reset
* While PORB is low, QB is pulled to VDDA and its pull-downs are cut, so OUT is low whatever
* IN and VDDD do.
XMC NR PORB VSSA VSSA sg13_hv_nmos w=2u l=0.45u ; on at VDDA, adds little to XMN1
XMR QB PORB VDDA VDDA sg13_hv_pmos w=1u l=0.45u ; 20 x the latch pull-ups below 0.5 V

* static latch
* The nMOS keepers hold the low side with VDDD off, where no input drives it. The QB keeper
* stands on the cut device, so the reset never fights it.
XMP1 QB Q VDDA VDDA sg13_hv_pmos w=0.3u l=3u
XMP2 Q QB VDDA VDDA sg13_hv_pmos w=0.3u l=3u
XMK1 QB Q NR VSSA sg13_hv_nmos w=0.3u l=12u ; sinks 0.66 uA at 0.1 V, ff_hot, against 72 pA of XMR and XMP1
XMK2 Q QB VSSA VSSA sg13_hv_nmos w=0.3u l=12u ; worst flip 6 ns at ss, -40 C, longer gates load Q and QB

* outputs, OUTB always the complement of OUT
XMP3 OUT QB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMN3 OUT QB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMP4 OUTB OUT VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMN4 OUTB OUT VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* wire loads
XCW1 QB VSSA cparasitic c=2f
XCW2 Q VSSA cparasitic c=2f
XCW3 NR VSSA cparasitic c=1f
.ends levelshift
