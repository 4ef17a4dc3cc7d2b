* interpolating stage
.subckt stage REF0 REF1 SEL SELB SENSE NIN NSENSE PIN PSENSE VBN VBP VDDA VSSA

* pick REF0 or REF1
XSN1 REF1 SEL INPUT VSSA sg13_hv_nmos w=2u l=0.45u ; 1.5 kOhm with its partner, under the tap
XSP1 REF1 SELB INPUT VDDA sg13_hv_pmos w=4u l=0.45u ; 1.5 kOhm with its partner, under the tap
XSN0 REF0 SELB INPUT VSSA sg13_hv_nmos w=2u l=0.45u ; 1.5 kOhm with its partner, under the tap
XSP0 REF0 SEL INPUT VDDA sg13_hv_pmos w=4u l=0.45u ; 1.5 kOhm with its partner, under the tap

* compare on the nmos pair
XMN1 NIN INPUT SN1 VSSA sg13_hv_nmos w=24u l=6u ng=2 ; 0.58 mV sigma Vth, offset budget
XMN2 NSENSE SENSE SN2 VSSA sg13_hv_nmos w=24u l=6u ng=2 ; 0.58 mV sigma Vth, offset budget
XRN1 SN1 TN VSSA rppd w=1u l=113u ; 29 kOhm for 19 uS, end-region bandwidth
XRN2 SN2 TN VSSA rppd w=1u l=113u ; 29 kOhm for 19 uS, end-region bandwidth
XMNT TN VBN VSSA VSSA sg13_hv_nmos w=15u l=2u ; 10 uA tail at gm/ID 10, input range

* compare on the pmos pair
* Each bulk sits on its own source, which keeps body effect out of Gm.
XMP1 PIN INPUT SP1 SP1 sg13_hv_pmos w=34u l=3u ng=2 ; 0.45 mV sigma Vth, offset budget
XMP2 PSENSE SENSE SP2 SP2 sg13_hv_pmos w=34u l=3u ng=2 ; 0.45 mV sigma Vth, offset budget
XRP1 TP SP1 VSSA rppd w=1u l=152u ; 40 kOhm for 17 uS, end-region bandwidth
XRP2 TP SP2 VSSA rppd w=1u l=152u ; 40 kOhm for 17 uS, end-region bandwidth
XMPT TP VBP VDDA VDDA sg13_hv_pmos w=23u l=1u ; 10 uA tail at gm/ID 10, input range

* add wiring loads
XCI INPUT VSSA cparasitic c=10f
XCSN1 SN1 VSSA cparasitic c=5f
XCSN2 SN2 VSSA cparasitic c=5f
XCSP1 SP1 VSSA cparasitic c=5f
XCSP2 SP2 VSSA cparasitic c=5f
XCTN TN VSSA cparasitic c=5f
XCTP TP VSSA cparasitic c=5f
.ends stage
