* summing stage
.subckt summer FTL FTR FBL FBR GP GN IBN IBP VDDA VSSA

* take the bias currents
XMBN IBN IBN VSSA VSSA sg13_hv_nmos w=7.5u l=2u ; IBN diode, half a tail
XMBP IBP IBP VDDA VDDA sg13_hv_pmos w=11.5u l=1u ; IBP diode, half a tail

* bias the fold sources
XMPF BF IBP VDDA VDDA sg13_hv_pmos w=5.75u l=1u ; 2.5 uA copy
XMNF BF BF VSSA VSSA sg13_hv_nmos w=13.281u l=24u ; 1/16 of a fold source

* bias the cascodes
XMPC CN IBP VDDA VDDA sg13_hv_pmos w=5.75u l=1u ; 2.5 uA copy
XMNC CN CN VSSA VSSA sg13_hv_nmos w=2.3u l=16u ; VGS 1.19 V, 0.33 V on the fold sources
XMNP CP IBN VSSA VSSA sg13_hv_nmos w=3.75u l=2u ; 2.5 uA copy
XMPP CP CP VDDA VDDA sg13_hv_pmos w=2.25u l=4u ; VSG 1.24 V, 0.36 V on the mirror

* set the class-AB bias
* The replicas copy one output finger and the control pair at half current.
XMNA AP IBN VSSA VSSA sg13_hv_nmos w=7.5u l=2u ; 5 uA copy
XMRP2 AP AP RP VDDA sg13_hv_pmos w=11.5u l=1u ; control pMOS at half current
XMRP1 RP RP VDDA VDDA sg13_hv_pmos w=5u l=0.45u ; one of 24 output fingers
XMPA AN IBP VDDA VDDA sg13_hv_pmos w=11.5u l=1u ; 5 uA copy
XMRN2 AN AN RN VSSA sg13_hv_nmos w=3.5u l=1u ; control nMOS at half current
XMRN1 RN RN VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u ; one of 24 output fingers

* mirror the left branch
XMPL FTL ML VDDA VDDA sg13_hv_pmos w=180u l=6u ng=14 ; gm/ID 6 at 40 uA, 0.12% match
XMPR FTR ML VDDA VDDA sg13_hv_pmos w=180u l=6u ng=14 ; gm/ID 6 at 40 uA, 0.12% match
XMCPL ML CP FTL VDDA sg13_hv_pmos w=36u l=0.5u ng=4 ; 20 uA at gm/ID 12, small drop
XMCPR GP CP FTR VDDA sg13_hv_pmos w=36u l=0.5u ng=4 ; 20 uA at gm/ID 12, small drop

* float the left branch current
XMFP NL AP ML VDDA sg13_hv_pmos w=23u l=1u ng=2 ; same as the control pMOS
XMFN ML AN NL VSSA sg13_hv_nmos w=7u l=1u ; same as the control nMOS

* control the output pair
XMABP GN AP GP VDDA sg13_hv_pmos w=23u l=1u ng=2 ; 10 uA at gm/ID 10
XMABN GP AN GN VSSA sg13_hv_nmos w=7u l=1u ; 10 uA at gm/ID 10

* cascode the lower fold nodes
XMCNL NL CN FBL VSSA sg13_hv_nmos w=22u l=1u ng=2 ; 20 uA at gm/ID 12, small drop
XMCNR GN CN FBR VSSA sg13_hv_nmos w=22u l=1u ng=2 ; 20 uA at gm/ID 12, small drop

* sink the fold currents
XMBL FBL BF VSSA VSSA sg13_hv_nmos w=212.5u l=24u ng=16 ; 40 uA at gm/ID 6, 0.085% match
XMBR FBR BF VSSA VSSA sg13_hv_nmos w=212.5u l=24u ng=16 ; 40 uA at gm/ID 6, 0.085% match

* add wiring loads
XCML ML VSSA cparasitic c=20f
XCNL NL VSSA cparasitic c=10f
XCFTL FTL VSSA cparasitic c=20f
XCFTR FTR VSSA cparasitic c=20f
XCFBL FBL VSSA cparasitic c=20f
XCFBR FBR VSSA cparasitic c=20f
XCAP AP VSSA cparasitic c=10f
XCAN AN VSSA cparasitic c=10f
XCCP CP VSSA cparasitic c=10f
XCCN CN VSSA cparasitic c=10f
XCBF BF VSSA cparasitic c=10f
.ends summer
