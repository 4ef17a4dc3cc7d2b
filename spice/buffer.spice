* output buffer
.subckt buffer REF0 REF1 S0 S1 S2 S3 SB0 SB1 SB2 SB3 OUT SENSE IBN IBP VDDA VSSA

* interpolate in four stages
XSTAGE0 REF0 REF1 S0 SB0 SENSE FTR FTL FBR FBL IBN IBP VDDA VSSA stage
XSTAGE1 REF0 REF1 S1 SB1 SENSE FTR FTL FBR FBL IBN IBP VDDA VSSA stage
XSTAGE2 REF0 REF1 S2 SB2 SENSE FTR FTL FBR FBL IBN IBP VDDA VSSA stage
XSTAGE3 REF0 REF1 S3 SB3 SENSE FTR FTL FBR FBL IBN IBP VDDA VSSA stage

* sum the stage currents
XSUMMER FTL FTR FBL FBR GP GN IBN IBP VDDA VSSA summer

* drive the pin
XMOP OUT GP VDDA VDDA sg13_hv_pmos w=120u l=0.45u ng=24 ; 120 uA quiescent at gm/ID 10
XMON OUT GN VSSA VSSA sg13_hv_nmos w=33.6u l=0.45u ng=24 ; 120 uA quiescent at gm/ID 11

* compensate, bottom plates on OUT
XRZP GP ZP VSSA rppd w=4u l=120u ; 7.8 kOhm, zero near 5 MHz
XRZN GN ZN VSSA rppd w=4u l=120u ; 7.8 kOhm, zero near 5 MHz
XCCP ZP OUT cap_cmim w=52.2u l=52.2u ; 4.1 pF, slew rate from 40 uA
XCCN ZN OUT cap_cmim w=52.2u l=52.2u ; 4.1 pF, slew rate from 40 uA

* add wiring loads
XCGP GP VSSA cparasitic c=20f
XCGN GN VSSA cparasitic c=20f
XCOUT OUT VSSA cparasitic c=50f
XCSENSE SENSE VSSA cparasitic c=30f
XCREF0 REF0 VSSA cparasitic c=20f
XCREF1 REF1 VSSA cparasitic c=20f
.ends buffer
