* 1.2 V to 3.3 V level shifter
.subckt levelshift IN OUT OUTB VDDD VDDA VSSA

* input complement on the core supply
XINV INB IN VDDD VSSA sg13g2_inv_1

* pull-downs, sized to win against the latch at VDDD = 1.08 V, ss, -40 C
XMN1 QB IN VSSA VSSA sg13_hv_nmos w=2u l=0.45u
XMN2 Q INB VSSA VSSA sg13_hv_nmos w=2u l=0.45u

* weak latch
* The QB side is twice as strong, and QB is coupled to VDDA, so that the latch comes up with
* OUT low on a fast or a slow VDDA ramp while VDDD is still off.
XMP1 QB Q VDDA VDDA sg13_hv_pmos w=0.6u l=3u
XMP2 Q QB VDDA VDDA sg13_hv_pmos w=0.3u l=3u
XCQB VDDA QB VDDA VDDA sg13_hv_pmos w=2u l=2u
XCQ VSSA Q VSSA VSSA sg13_hv_nmos w=0.3u l=0.45u

* outputs, OUTB always the complement of OUT
XMP3 OUT QB VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMN3 OUT QB VSSA VSSA sg13_hv_nmos w=1u l=0.45u
XMP4 OUTB OUT VDDA VDDA sg13_hv_pmos w=2u l=0.45u
XMN4 OUTB OUT VSSA VSSA sg13_hv_nmos w=1u l=0.45u

* wire loads
XCW1 QB VSSA cparasitic c=2f
XCW2 Q VSSA cparasitic c=2f
.ends levelshift
