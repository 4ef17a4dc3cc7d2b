* bias cell with start-up
.subckt bias IBN IBP VDDA VSSA

* core, I = Vgs(M1) / R1
XP1 PG PG VDDA VDDA sg13_hv_pmos w=6u l=8u ; gm/ID 4, long for matching and flicker
XP2 D PG VDDA VDDA sg13_hv_pmos w=6u l=8u ; copy of P1
XM2 PG D G VSSA sg13_hv_nmos w=1u l=2u ; keeps P2 0.5 V out of triode at ss_cold, 3.0 V
XM1 D G VSSA VSSA sg13_hv_nmos w=3.5u l=8u ; Vgs 0.93 V, where Vgs/R moves least over the corners
XR1 G VSSA VSSA rppd w=0.5u l=732u ; 372 kOhm, 2.5 uA at Vgs(M1)

* nMOS leg, keeps the filter capacitor off G
XP3 NG PG VDDA VDDA sg13_hv_pmos w=6u l=8u ; copy of P1
XN3 NG NG VSSA VSSA sg13_hv_nmos w=1.5u l=8u ; gm/ID 4, long for matching and flicker

* outputs
XPO IBN PF VDDA VDDA sg13_hv_pmos w=12u l=8u ng=2 ; 2 x P1, 5 uA
XNO IBP NF VSSA VSSA sg13_hv_nmos w=3u l=8u ng=2 ; 2 x N3, 5 uA

* output filters, pole 0.6 to 1.4 kHz over the corners
* RP sits over an n-well on VDDA. Its substrate capacitance would otherwise pull PG
* low on a fast supply ramp and start the core without the start-up circuit.
* RP and RN are rhigh, in a quarter of the area that rppd took. Its spread of 0.63 to
* 1.45 of typical moves only the pole, because neither carries DC current.
XRP PG PF VDDA rhigh w=0.5u l=3932u ; 12.7 MOhm, down to 8 MOhm at ff_hot, which holds 10 pF under 2 kHz
XCP VDDA PF VDDA VDDA sg13_hv_pmos w=40u l=20u m=4 ; 12.8 to 13.9 pF over the corners, charged by the core in about 5 us
XRN NG NF VSSA rhigh w=0.5u l=3932u ; as RP
XCN VSSA NF VSSA VSSA sg13_hv_nmos w=40u l=20u m=4 ; 12.8 to 13.9 pF over the corners

* start-up
XPU1 PU1 VSSA VDDA VDDA sg13_hv_pmos w=0.45u l=60u ; pull-up stack, 0.12 to 0.25 uA static
XPU2 PU2 VSSA PU1 VDDA sg13_hv_pmos w=0.45u l=60u ; stack
XPU3 PU3 VSSA PU2 VDDA sg13_hv_pmos w=0.45u l=60u ; stack
XPU4 SU VSSA PU3 VDDA sg13_hv_pmos w=0.45u l=60u ; stack
XMD SU G VSSA VSSA sg13_hv_nmos w=0.45u l=3u ; sinks 3 x the pull-up once the core is on
XMS PG SU G VSSA sg13_hv_nmos w=0.45u l=1u ; feeds R1 from PG, limited by R1
* LK holds D at G while the core is off, so that leakage through P2 cannot start it.
* It is long so that the core overrides it while SU falls.
XLK D SU G VSSA sg13_hv_nmos w=0.45u l=40u ; weak hold

* bypass release delay
XI1N SUB SU VSSA VSSA sg13_hv_nmos w=0.45u l=1u ; holds SUB low while SU is high
XI1P SUB PG VDDA VDDA sg13_hv_pmos w=0.45u l=40u ; 38 nA copy of the core
XCD SUB VSSA cap_cmim w=22.5u l=22.5u ; 0.75 pF, about 30 us to the inverter threshold
XI2N BYN SUB VSSA VSSA sg13_hv_nmos w=0.45u l=10u ; long, limits crowbar on the slow edge
XI2P BYN SUB VDDA VDDA sg13_hv_pmos w=0.45u l=10u ; long, limits crowbar on the slow edge
XI3N BYP BYN VSSA VSSA sg13_hv_nmos w=0.45u l=1u ; small inverter
XI3P BYP BYN VDDA VDDA sg13_hv_pmos w=0.45u l=1u ; small inverter

* filter bypass, closed until the release
XBP PG BYP PF VDDA sg13_hv_pmos w=2u l=0.45u ; on-resistance far below RP
XBN NG BYN NF VSSA sg13_hv_nmos w=1u l=0.45u ; on-resistance far below RN

* estimated wire loads
XWIBN IBN VSSA cparasitic c=30f
XWIBP IBP VSSA cparasitic c=30f
XWPG PG VSSA cparasitic c=5f
XWNG NG VSSA cparasitic c=5f
XWG G VSSA cparasitic c=5f
XWD D VSSA cparasitic c=2f
XWSU SU VSSA cparasitic c=2f
XWSUB SUB VSSA cparasitic c=2f
.ends
