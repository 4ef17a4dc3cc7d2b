* summing stage
.subckt summer FTL FTR FBL FBR GP GN IBN IBP VDDA VSSA

* take the bias currents
XMBN IBN IBN VSSA VSSA sg13_hv_nmos w=7.5u l=2u ; IBN diode, half a tail
XMBP IBP IBP VDDA VDDA sg13_hv_pmos w=11.5u l=1u ; IBP diode, half a tail

* bias the fold sources
XMPF BF IBP VDDA VDDA sg13_hv_pmos w=29.3u l=4u ; 2.5 uA copy, long to match XMPC
XMNF BF BF VSSA VSSA sg13_hv_nmos w=25u l=12u ; 1/16 of a fold source

* bias the lower cascodes from a sink-and-cascode replica
* XMNR is 1.1 times its share, so it sits in triode at about 0.7 of Vdsat, and the drop
* across XRM lifts the fold sources to about 75 mV above Vdsat. A ratio error between XMPC
* and XMPF moves that point, so both copies are long.
XMPC CN IBP VDDA VDDA sg13_hv_pmos w=29.3u l=4u ; 2.5 uA copy, long to match XMPF
XMNC CN CN RM VSSA sg13_hv_nmos w=9.375u l=1u ; 1/16 of a cascode, VGS as the cascodes at 40 uA
XRM RM RC VSSA rppd w=1u l=208u ; 54.1 kOhm, 135 mV
XMNR RC BF VSSA VSSA sg13_hv_nmos w=27.5u l=12u ; 1.1 x 1/16 of a fold source

* bias the upper cascodes from a mirror-and-cascode replica
XMND PD IBN VSSA VSSA sg13_hv_nmos w=12.8u l=8u ; 2.5 uA copy, long to match XMNP
XMPD PD PD VDDA VDDA sg13_hv_pmos w=11.25u l=6u ; 1/16 of a mirror device
XMPM PY PD VDDA VDDA sg13_hv_pmos w=12.375u l=6u ; 1.1 x 1/16 of a mirror device
XRPM PY PZ VSSA rppd w=1u l=262u ; 68.2 kOhm, 170 mV, the mirror carries 60 uA at the top
XMPP CP CP PZ VDDA sg13_hv_pmos w=4.5u l=0.5u ; 1/16 of a cascode, VSG as the cascodes at 40 uA
XMNP CP IBN VSSA VSSA sg13_hv_nmos w=12.8u l=8u ; 2.5 uA copy, long to match XMND

* set the class-AB bias
* The replicas copy one output finger and the control pair at half current.
XMNA AP IBN VSSA VSSA sg13_hv_nmos w=7.5u l=2u ; 5 uA copy
XMRP2 AP AP RP VDDA sg13_hv_pmos w=11.5u l=1u ; control pMOS at half current
XMRP1 RP RP VDDA VDDA sg13_hv_pmos w=5u l=0.45u ; one of 24 output fingers
XMPA AN IBP VDDA VDDA sg13_hv_pmos w=11.5u l=1u ; 5 uA copy
XMRN2 AN AN RN VSSA sg13_hv_nmos w=3.5u l=1u ; control nMOS at half current
XMRN1 RN RN VSSA VSSA sg13_hv_nmos w=1.4u l=0.45u ; one of 24 output fingers

* mirror the left branch
XMPL FTL ML VDDA VDDA sg13_hv_pmos w=180u l=6u ng=14 ; gm/ID 6 at 40 uA, 60 uA at the top, 0.12% match
XMPR FTR ML VDDA VDDA sg13_hv_pmos w=180u l=6u ng=14 ; gm/ID 6 at 40 uA, 60 uA at the top, 0.12% match
XMCPL ML CP FTL VDDA sg13_hv_pmos w=72u l=0.5u ng=8 ; gm/ID 12 at 40 uA, small drop
XMCPR GP CP FTR VDDA sg13_hv_pmos w=72u l=0.5u ng=8 ; gm/ID 12 at 40 uA, small drop

* clamp the summing nodes
* In a rising full-scale slew the pMOS pairs take the whole left sink current, so the
* mirror cuts off and the nMOS pairs would pull FTL and FTR almost to ground. Two diodes
* from VDDA hold them within about 2.9 V of it and stay off in normal operation.
XKL1 KL KL VDDA VDDA sg13_hv_pmos w=4u l=1u ; 40 uA near 1.4 V, off below 0.5 V
XKL2 FTL FTL KL VDDA sg13_hv_pmos w=4u l=1u ; 40 uA near 1.4 V, off below 0.5 V
XKR1 KR KR VDDA VDDA sg13_hv_pmos w=4u l=1u ; 40 uA near 1.4 V, off below 0.5 V
XKR2 FTR FTR KR VDDA sg13_hv_pmos w=4u l=1u ; 40 uA near 1.4 V, off below 0.5 V

* float the left branch current
XMFP NL AP ML VDDA sg13_hv_pmos w=23u l=1u ng=2 ; same as the control pMOS
XMFN ML AN NL VSSA sg13_hv_nmos w=7u l=1u ; same as the control nMOS

* control the output pair
XMABP GN AP GP VDDA sg13_hv_pmos w=23u l=1u ng=2 ; 10 uA at gm/ID 10
XMABN GP AN GN VSSA sg13_hv_nmos w=7u l=1u ; 10 uA at gm/ID 10

* cascode the lower fold nodes
XMCNL NL CN FBL VSSA sg13_hv_nmos w=150u l=1u ng=6 ; gm/ID 18 at 40 uA, small drop
XMCNR GN CN FBR VSSA sg13_hv_nmos w=150u l=1u ng=6 ; gm/ID 18 at 40 uA, small drop

* sink the fold currents
XMBL FBL BF VSSA VSSA sg13_hv_nmos w=400u l=12u ng=16 ; 40 uA at gm/ID 10, 0.145% match
XMBR FBR BF VSSA VSSA sg13_hv_nmos w=400u l=12u ng=16 ; 40 uA at gm/ID 10, 0.145% match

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
XCCRM RM VSSA cparasitic c=5f
XCCRC RC VSSA cparasitic c=5f
XCCPD PD VSSA cparasitic c=5f
XCCPY PY VSSA cparasitic c=5f
XCCPZ PZ VSSA cparasitic c=5f
XCKL KL VSSA cparasitic c=5f
XCKR KR VSSA cparasitic c=5f
XCBF BF VSSA cparasitic c=10f
.ends summer
