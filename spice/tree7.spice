* 128-leaf switch tree
* written by sizing/size_string.py

.subckt tree7
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39
+ T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59
+ T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99
+ T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119
+ T120 T121 T122 T123 T124 T125 T126 T127 OUT A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3
+ AB4 AB5 AB6 EN ENB VDDA VSSA

* level 1, select A0
XN1_0 T0 AB0 n1_0 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1 ; 1/sqrt(gate count 128) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP1_0 T0 A0 n1_0 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1 ; 3 x nMOS, carries the path alone near REFH
XN1_1 T1 A0 n1_0 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_1 T1 AB0 n1_0 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_2 T2 AB0 n1_1 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_2 T2 A0 n1_1 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_3 T3 A0 n1_1 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_3 T3 AB0 n1_1 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_4 T4 AB0 n1_2 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_4 T4 A0 n1_2 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_5 T5 A0 n1_2 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_5 T5 AB0 n1_2 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_6 T6 AB0 n1_3 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_6 T6 A0 n1_3 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_7 T7 A0 n1_3 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_7 T7 AB0 n1_3 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_8 T8 AB0 n1_4 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_8 T8 A0 n1_4 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_9 T9 A0 n1_4 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_9 T9 AB0 n1_4 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_10 T10 AB0 n1_5 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_10 T10 A0 n1_5 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_11 T11 A0 n1_5 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_11 T11 AB0 n1_5 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_12 T12 AB0 n1_6 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_12 T12 A0 n1_6 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_13 T13 A0 n1_6 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_13 T13 AB0 n1_6 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_14 T14 AB0 n1_7 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_14 T14 A0 n1_7 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_15 T15 A0 n1_7 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_15 T15 AB0 n1_7 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_16 T16 AB0 n1_8 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_16 T16 A0 n1_8 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_17 T17 A0 n1_8 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_17 T17 AB0 n1_8 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_18 T18 AB0 n1_9 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_18 T18 A0 n1_9 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_19 T19 A0 n1_9 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_19 T19 AB0 n1_9 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_20 T20 AB0 n1_10 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_20 T20 A0 n1_10 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_21 T21 A0 n1_10 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_21 T21 AB0 n1_10 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_22 T22 AB0 n1_11 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_22 T22 A0 n1_11 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_23 T23 A0 n1_11 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_23 T23 AB0 n1_11 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_24 T24 AB0 n1_12 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_24 T24 A0 n1_12 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_25 T25 A0 n1_12 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_25 T25 AB0 n1_12 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_26 T26 AB0 n1_13 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_26 T26 A0 n1_13 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_27 T27 A0 n1_13 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_27 T27 AB0 n1_13 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_28 T28 AB0 n1_14 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_28 T28 A0 n1_14 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_29 T29 A0 n1_14 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_29 T29 AB0 n1_14 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_30 T30 AB0 n1_15 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_30 T30 A0 n1_15 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_31 T31 A0 n1_15 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_31 T31 AB0 n1_15 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_32 T32 AB0 n1_16 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_32 T32 A0 n1_16 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_33 T33 A0 n1_16 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_33 T33 AB0 n1_16 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_34 T34 AB0 n1_17 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_34 T34 A0 n1_17 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_35 T35 A0 n1_17 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_35 T35 AB0 n1_17 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_36 T36 AB0 n1_18 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_36 T36 A0 n1_18 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_37 T37 A0 n1_18 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_37 T37 AB0 n1_18 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_38 T38 AB0 n1_19 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_38 T38 A0 n1_19 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_39 T39 A0 n1_19 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_39 T39 AB0 n1_19 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_40 T40 AB0 n1_20 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_40 T40 A0 n1_20 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_41 T41 A0 n1_20 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_41 T41 AB0 n1_20 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_42 T42 AB0 n1_21 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_42 T42 A0 n1_21 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_43 T43 A0 n1_21 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_43 T43 AB0 n1_21 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_44 T44 AB0 n1_22 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_44 T44 A0 n1_22 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_45 T45 A0 n1_22 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_45 T45 AB0 n1_22 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_46 T46 AB0 n1_23 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_46 T46 A0 n1_23 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_47 T47 A0 n1_23 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_47 T47 AB0 n1_23 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_48 T48 AB0 n1_24 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_48 T48 A0 n1_24 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_49 T49 A0 n1_24 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_49 T49 AB0 n1_24 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_50 T50 AB0 n1_25 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_50 T50 A0 n1_25 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_51 T51 A0 n1_25 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_51 T51 AB0 n1_25 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_52 T52 AB0 n1_26 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_52 T52 A0 n1_26 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_53 T53 A0 n1_26 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_53 T53 AB0 n1_26 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_54 T54 AB0 n1_27 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_54 T54 A0 n1_27 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_55 T55 A0 n1_27 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_55 T55 AB0 n1_27 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_56 T56 AB0 n1_28 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_56 T56 A0 n1_28 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_57 T57 A0 n1_28 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_57 T57 AB0 n1_28 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_58 T58 AB0 n1_29 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_58 T58 A0 n1_29 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_59 T59 A0 n1_29 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_59 T59 AB0 n1_29 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_60 T60 AB0 n1_30 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_60 T60 A0 n1_30 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_61 T61 A0 n1_30 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_61 T61 AB0 n1_30 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_62 T62 AB0 n1_31 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_62 T62 A0 n1_31 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_63 T63 A0 n1_31 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_63 T63 AB0 n1_31 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_64 T64 AB0 n1_32 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_64 T64 A0 n1_32 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_65 T65 A0 n1_32 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_65 T65 AB0 n1_32 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_66 T66 AB0 n1_33 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_66 T66 A0 n1_33 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_67 T67 A0 n1_33 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_67 T67 AB0 n1_33 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_68 T68 AB0 n1_34 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_68 T68 A0 n1_34 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_69 T69 A0 n1_34 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_69 T69 AB0 n1_34 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_70 T70 AB0 n1_35 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_70 T70 A0 n1_35 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_71 T71 A0 n1_35 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_71 T71 AB0 n1_35 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_72 T72 AB0 n1_36 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_72 T72 A0 n1_36 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_73 T73 A0 n1_36 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_73 T73 AB0 n1_36 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_74 T74 AB0 n1_37 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_74 T74 A0 n1_37 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_75 T75 A0 n1_37 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_75 T75 AB0 n1_37 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_76 T76 AB0 n1_38 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_76 T76 A0 n1_38 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_77 T77 A0 n1_38 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_77 T77 AB0 n1_38 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_78 T78 AB0 n1_39 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_78 T78 A0 n1_39 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_79 T79 A0 n1_39 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_79 T79 AB0 n1_39 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_80 T80 AB0 n1_40 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_80 T80 A0 n1_40 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_81 T81 A0 n1_40 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_81 T81 AB0 n1_40 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_82 T82 AB0 n1_41 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_82 T82 A0 n1_41 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_83 T83 A0 n1_41 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_83 T83 AB0 n1_41 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_84 T84 AB0 n1_42 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_84 T84 A0 n1_42 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_85 T85 A0 n1_42 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_85 T85 AB0 n1_42 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_86 T86 AB0 n1_43 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_86 T86 A0 n1_43 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_87 T87 A0 n1_43 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_87 T87 AB0 n1_43 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_88 T88 AB0 n1_44 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_88 T88 A0 n1_44 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_89 T89 A0 n1_44 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_89 T89 AB0 n1_44 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_90 T90 AB0 n1_45 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_90 T90 A0 n1_45 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_91 T91 A0 n1_45 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_91 T91 AB0 n1_45 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_92 T92 AB0 n1_46 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_92 T92 A0 n1_46 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_93 T93 A0 n1_46 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_93 T93 AB0 n1_46 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_94 T94 AB0 n1_47 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_94 T94 A0 n1_47 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_95 T95 A0 n1_47 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_95 T95 AB0 n1_47 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_96 T96 AB0 n1_48 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_96 T96 A0 n1_48 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_97 T97 A0 n1_48 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_97 T97 AB0 n1_48 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_98 T98 AB0 n1_49 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_98 T98 A0 n1_49 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_99 T99 A0 n1_49 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_99 T99 AB0 n1_49 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_100 T100 AB0 n1_50 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_100 T100 A0 n1_50 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_101 T101 A0 n1_50 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_101 T101 AB0 n1_50 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_102 T102 AB0 n1_51 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_102 T102 A0 n1_51 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_103 T103 A0 n1_51 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_103 T103 AB0 n1_51 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_104 T104 AB0 n1_52 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_104 T104 A0 n1_52 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_105 T105 A0 n1_52 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_105 T105 AB0 n1_52 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_106 T106 AB0 n1_53 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_106 T106 A0 n1_53 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_107 T107 A0 n1_53 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_107 T107 AB0 n1_53 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_108 T108 AB0 n1_54 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_108 T108 A0 n1_54 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_109 T109 A0 n1_54 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_109 T109 AB0 n1_54 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_110 T110 AB0 n1_55 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_110 T110 A0 n1_55 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_111 T111 A0 n1_55 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_111 T111 AB0 n1_55 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_112 T112 AB0 n1_56 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_112 T112 A0 n1_56 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_113 T113 A0 n1_56 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_113 T113 AB0 n1_56 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_114 T114 AB0 n1_57 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_114 T114 A0 n1_57 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_115 T115 A0 n1_57 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_115 T115 AB0 n1_57 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_116 T116 AB0 n1_58 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_116 T116 A0 n1_58 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_117 T117 A0 n1_58 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_117 T117 AB0 n1_58 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_118 T118 AB0 n1_59 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_118 T118 A0 n1_59 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_119 T119 A0 n1_59 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_119 T119 AB0 n1_59 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_120 T120 AB0 n1_60 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_120 T120 A0 n1_60 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_121 T121 A0 n1_60 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_121 T121 AB0 n1_60 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_122 T122 AB0 n1_61 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_122 T122 A0 n1_61 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_123 T123 A0 n1_61 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_123 T123 AB0 n1_61 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_124 T124 AB0 n1_62 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_124 T124 A0 n1_62 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_125 T125 A0 n1_62 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_125 T125 AB0 n1_62 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_126 T126 AB0 n1_63 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_126 T126 A0 n1_63 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1
XN1_127 T127 A0 n1_63 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1
XP1_127 T127 AB0 n1_63 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1

* level 2, select A1
XN2_0 n1_0 AB1 n2_0 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1 ; 1/sqrt(gate count 64) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP2_0 n1_0 A1 n2_0 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1 ; 3 x nMOS, carries the path alone near REFH
XN2_1 n1_1 A1 n2_0 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_1 n1_1 AB1 n2_0 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_2 n1_2 AB1 n2_1 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_2 n1_2 A1 n2_1 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_3 n1_3 A1 n2_1 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_3 n1_3 AB1 n2_1 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_4 n1_4 AB1 n2_2 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_4 n1_4 A1 n2_2 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_5 n1_5 A1 n2_2 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_5 n1_5 AB1 n2_2 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_6 n1_6 AB1 n2_3 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_6 n1_6 A1 n2_3 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_7 n1_7 A1 n2_3 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_7 n1_7 AB1 n2_3 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_8 n1_8 AB1 n2_4 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_8 n1_8 A1 n2_4 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_9 n1_9 A1 n2_4 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_9 n1_9 AB1 n2_4 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_10 n1_10 AB1 n2_5 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_10 n1_10 A1 n2_5 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_11 n1_11 A1 n2_5 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_11 n1_11 AB1 n2_5 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_12 n1_12 AB1 n2_6 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_12 n1_12 A1 n2_6 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_13 n1_13 A1 n2_6 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_13 n1_13 AB1 n2_6 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_14 n1_14 AB1 n2_7 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_14 n1_14 A1 n2_7 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_15 n1_15 A1 n2_7 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_15 n1_15 AB1 n2_7 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_16 n1_16 AB1 n2_8 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_16 n1_16 A1 n2_8 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_17 n1_17 A1 n2_8 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_17 n1_17 AB1 n2_8 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_18 n1_18 AB1 n2_9 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_18 n1_18 A1 n2_9 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_19 n1_19 A1 n2_9 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_19 n1_19 AB1 n2_9 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_20 n1_20 AB1 n2_10 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_20 n1_20 A1 n2_10 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_21 n1_21 A1 n2_10 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_21 n1_21 AB1 n2_10 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_22 n1_22 AB1 n2_11 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_22 n1_22 A1 n2_11 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_23 n1_23 A1 n2_11 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_23 n1_23 AB1 n2_11 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_24 n1_24 AB1 n2_12 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_24 n1_24 A1 n2_12 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_25 n1_25 A1 n2_12 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_25 n1_25 AB1 n2_12 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_26 n1_26 AB1 n2_13 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_26 n1_26 A1 n2_13 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_27 n1_27 A1 n2_13 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_27 n1_27 AB1 n2_13 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_28 n1_28 AB1 n2_14 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_28 n1_28 A1 n2_14 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_29 n1_29 A1 n2_14 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_29 n1_29 AB1 n2_14 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_30 n1_30 AB1 n2_15 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_30 n1_30 A1 n2_15 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_31 n1_31 A1 n2_15 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_31 n1_31 AB1 n2_15 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_32 n1_32 AB1 n2_16 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_32 n1_32 A1 n2_16 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_33 n1_33 A1 n2_16 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_33 n1_33 AB1 n2_16 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_34 n1_34 AB1 n2_17 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_34 n1_34 A1 n2_17 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_35 n1_35 A1 n2_17 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_35 n1_35 AB1 n2_17 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_36 n1_36 AB1 n2_18 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_36 n1_36 A1 n2_18 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_37 n1_37 A1 n2_18 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_37 n1_37 AB1 n2_18 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_38 n1_38 AB1 n2_19 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_38 n1_38 A1 n2_19 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_39 n1_39 A1 n2_19 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_39 n1_39 AB1 n2_19 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_40 n1_40 AB1 n2_20 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_40 n1_40 A1 n2_20 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_41 n1_41 A1 n2_20 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_41 n1_41 AB1 n2_20 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_42 n1_42 AB1 n2_21 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_42 n1_42 A1 n2_21 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_43 n1_43 A1 n2_21 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_43 n1_43 AB1 n2_21 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_44 n1_44 AB1 n2_22 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_44 n1_44 A1 n2_22 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_45 n1_45 A1 n2_22 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_45 n1_45 AB1 n2_22 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_46 n1_46 AB1 n2_23 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_46 n1_46 A1 n2_23 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_47 n1_47 A1 n2_23 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_47 n1_47 AB1 n2_23 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_48 n1_48 AB1 n2_24 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_48 n1_48 A1 n2_24 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_49 n1_49 A1 n2_24 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_49 n1_49 AB1 n2_24 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_50 n1_50 AB1 n2_25 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_50 n1_50 A1 n2_25 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_51 n1_51 A1 n2_25 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_51 n1_51 AB1 n2_25 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_52 n1_52 AB1 n2_26 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_52 n1_52 A1 n2_26 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_53 n1_53 A1 n2_26 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_53 n1_53 AB1 n2_26 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_54 n1_54 AB1 n2_27 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_54 n1_54 A1 n2_27 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_55 n1_55 A1 n2_27 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_55 n1_55 AB1 n2_27 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_56 n1_56 AB1 n2_28 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_56 n1_56 A1 n2_28 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_57 n1_57 A1 n2_28 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_57 n1_57 AB1 n2_28 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_58 n1_58 AB1 n2_29 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_58 n1_58 A1 n2_29 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_59 n1_59 A1 n2_29 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_59 n1_59 AB1 n2_29 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_60 n1_60 AB1 n2_30 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_60 n1_60 A1 n2_30 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_61 n1_61 A1 n2_30 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_61 n1_61 AB1 n2_30 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_62 n1_62 AB1 n2_31 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_62 n1_62 A1 n2_31 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1
XN2_63 n1_63 A1 n2_31 VSSA sg13_hv_nmos w=1.75u l=0.45u ng=1
XP2_63 n1_63 AB1 n2_31 VDDA sg13_hv_pmos w=5.3u l=0.45u ng=1

* level 3, select A2
XN3_0 n2_0 AB2 n3_0 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1 ; 1/sqrt(gate count 32) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP3_0 n2_0 A2 n3_0 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1 ; 3 x nMOS, carries the path alone near REFH
XN3_1 n2_1 A2 n3_0 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_1 n2_1 AB2 n3_0 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_2 n2_2 AB2 n3_1 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_2 n2_2 A2 n3_1 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_3 n2_3 A2 n3_1 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_3 n2_3 AB2 n3_1 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_4 n2_4 AB2 n3_2 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_4 n2_4 A2 n3_2 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_5 n2_5 A2 n3_2 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_5 n2_5 AB2 n3_2 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_6 n2_6 AB2 n3_3 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_6 n2_6 A2 n3_3 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_7 n2_7 A2 n3_3 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_7 n2_7 AB2 n3_3 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_8 n2_8 AB2 n3_4 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_8 n2_8 A2 n3_4 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_9 n2_9 A2 n3_4 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_9 n2_9 AB2 n3_4 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_10 n2_10 AB2 n3_5 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_10 n2_10 A2 n3_5 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_11 n2_11 A2 n3_5 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_11 n2_11 AB2 n3_5 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_12 n2_12 AB2 n3_6 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_12 n2_12 A2 n3_6 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_13 n2_13 A2 n3_6 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_13 n2_13 AB2 n3_6 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_14 n2_14 AB2 n3_7 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_14 n2_14 A2 n3_7 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_15 n2_15 A2 n3_7 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_15 n2_15 AB2 n3_7 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_16 n2_16 AB2 n3_8 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_16 n2_16 A2 n3_8 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_17 n2_17 A2 n3_8 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_17 n2_17 AB2 n3_8 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_18 n2_18 AB2 n3_9 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_18 n2_18 A2 n3_9 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_19 n2_19 A2 n3_9 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_19 n2_19 AB2 n3_9 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_20 n2_20 AB2 n3_10 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_20 n2_20 A2 n3_10 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_21 n2_21 A2 n3_10 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_21 n2_21 AB2 n3_10 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_22 n2_22 AB2 n3_11 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_22 n2_22 A2 n3_11 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_23 n2_23 A2 n3_11 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_23 n2_23 AB2 n3_11 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_24 n2_24 AB2 n3_12 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_24 n2_24 A2 n3_12 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_25 n2_25 A2 n3_12 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_25 n2_25 AB2 n3_12 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_26 n2_26 AB2 n3_13 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_26 n2_26 A2 n3_13 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_27 n2_27 A2 n3_13 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_27 n2_27 AB2 n3_13 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_28 n2_28 AB2 n3_14 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_28 n2_28 A2 n3_14 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_29 n2_29 A2 n3_14 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_29 n2_29 AB2 n3_14 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_30 n2_30 AB2 n3_15 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_30 n2_30 A2 n3_15 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1
XN3_31 n2_31 A2 n3_15 VSSA sg13_hv_nmos w=2.5u l=0.45u ng=1
XP3_31 n2_31 AB2 n3_15 VDDA sg13_hv_pmos w=7.5u l=0.45u ng=1

* level 4, select A3
XN4_0 n3_0 AB3 n4_0 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1 ; 1/sqrt(gate count 16) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP4_0 n3_0 A3 n4_0 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2 ; 3 x nMOS, carries the path alone near REFH
XN4_1 n3_1 A3 n4_0 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_1 n3_1 AB3 n4_0 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_2 n3_2 AB3 n4_1 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_2 n3_2 A3 n4_1 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_3 n3_3 A3 n4_1 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_3 n3_3 AB3 n4_1 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_4 n3_4 AB3 n4_2 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_4 n3_4 A3 n4_2 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_5 n3_5 A3 n4_2 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_5 n3_5 AB3 n4_2 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_6 n3_6 AB3 n4_3 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_6 n3_6 A3 n4_3 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_7 n3_7 A3 n4_3 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_7 n3_7 AB3 n4_3 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_8 n3_8 AB3 n4_4 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_8 n3_8 A3 n4_4 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_9 n3_9 A3 n4_4 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_9 n3_9 AB3 n4_4 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_10 n3_10 AB3 n4_5 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_10 n3_10 A3 n4_5 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_11 n3_11 A3 n4_5 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_11 n3_11 AB3 n4_5 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_12 n3_12 AB3 n4_6 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_12 n3_12 A3 n4_6 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_13 n3_13 A3 n4_6 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_13 n3_13 AB3 n4_6 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_14 n3_14 AB3 n4_7 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_14 n3_14 A3 n4_7 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2
XN4_15 n3_15 A3 n4_7 VSSA sg13_hv_nmos w=3.55u l=0.45u ng=1
XP4_15 n3_15 AB3 n4_7 VDDA sg13_hv_pmos w=10.6u l=0.45u ng=2

* level 5, select A4
XN5_0 n4_0 AB4 n5_0 VSSA sg13_hv_nmos w=5u l=0.45u ng=1 ; 1/sqrt(gate count 8) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP5_0 n4_0 A4 n5_0 VDDA sg13_hv_pmos w=15u l=0.45u ng=2 ; 3 x nMOS, carries the path alone near REFH
XN5_1 n4_1 A4 n5_0 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_1 n4_1 AB4 n5_0 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_2 n4_2 AB4 n5_1 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_2 n4_2 A4 n5_1 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_3 n4_3 A4 n5_1 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_3 n4_3 AB4 n5_1 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_4 n4_4 AB4 n5_2 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_4 n4_4 A4 n5_2 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_5 n4_5 A4 n5_2 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_5 n4_5 AB4 n5_2 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_6 n4_6 AB4 n5_3 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_6 n4_6 A4 n5_3 VDDA sg13_hv_pmos w=15u l=0.45u ng=2
XN5_7 n4_7 A4 n5_3 VSSA sg13_hv_nmos w=5u l=0.45u ng=1
XP5_7 n4_7 AB4 n5_3 VDDA sg13_hv_pmos w=15u l=0.45u ng=2

* level 6, select A5
XN6_0 n5_0 AB5 n6_0 VSSA sg13_hv_nmos w=7.05u l=0.45u ng=1 ; 1/sqrt(gate count 4) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP6_0 n5_0 A5 n6_0 VDDA sg13_hv_pmos w=21.2u l=0.45u ng=3 ; 3 x nMOS, carries the path alone near REFH
XN6_1 n5_1 A5 n6_0 VSSA sg13_hv_nmos w=7.05u l=0.45u ng=1
XP6_1 n5_1 AB5 n6_0 VDDA sg13_hv_pmos w=21.2u l=0.45u ng=3
XN6_2 n5_2 AB5 n6_1 VSSA sg13_hv_nmos w=7.05u l=0.45u ng=1
XP6_2 n5_2 A5 n6_1 VDDA sg13_hv_pmos w=21.2u l=0.45u ng=3
XN6_3 n5_3 A5 n6_1 VSSA sg13_hv_nmos w=7.05u l=0.45u ng=1
XP6_3 n5_3 AB5 n6_1 VDDA sg13_hv_pmos w=21.2u l=0.45u ng=3

* level 7, select A6
XN7_0 n6_0 AB6 TOP VSSA sg13_hv_nmos w=10u l=0.45u ng=1 ; 1/sqrt(gate count 2) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XP7_0 n6_0 A6 TOP VDDA sg13_hv_pmos w=30u l=0.45u ng=3 ; 3 x nMOS, carries the path alone near REFH
XN7_1 n6_1 A6 TOP VSSA sg13_hv_nmos w=10u l=0.45u ng=1
XP7_1 n6_1 AB6 TOP VDDA sg13_hv_pmos w=30u l=0.45u ng=3

* root
XNroot TOP EN OUT VSSA sg13_hv_nmos w=14.15u l=0.45u ng=2 ; 1/sqrt(gate count 1) taper, path 16.0 kOhm at ss_cold (REF node 20 kOhm)
XProot TOP ENB OUT VDDA sg13_hv_pmos w=42.45u l=0.45u ng=5 ; 3 x nMOS, carries the path alone near REFH

* node wires
XCn1_0 n1_0 VSSA cparasitic c=1.6f
XCn1_1 n1_1 VSSA cparasitic c=1.6f
XCn1_2 n1_2 VSSA cparasitic c=1.6f
XCn1_3 n1_3 VSSA cparasitic c=1.6f
XCn1_4 n1_4 VSSA cparasitic c=1.6f
XCn1_5 n1_5 VSSA cparasitic c=1.6f
XCn1_6 n1_6 VSSA cparasitic c=1.6f
XCn1_7 n1_7 VSSA cparasitic c=1.6f
XCn1_8 n1_8 VSSA cparasitic c=1.6f
XCn1_9 n1_9 VSSA cparasitic c=1.6f
XCn1_10 n1_10 VSSA cparasitic c=1.6f
XCn1_11 n1_11 VSSA cparasitic c=1.6f
XCn1_12 n1_12 VSSA cparasitic c=1.6f
XCn1_13 n1_13 VSSA cparasitic c=1.6f
XCn1_14 n1_14 VSSA cparasitic c=1.6f
XCn1_15 n1_15 VSSA cparasitic c=1.6f
XCn1_16 n1_16 VSSA cparasitic c=1.6f
XCn1_17 n1_17 VSSA cparasitic c=1.6f
XCn1_18 n1_18 VSSA cparasitic c=1.6f
XCn1_19 n1_19 VSSA cparasitic c=1.6f
XCn1_20 n1_20 VSSA cparasitic c=1.6f
XCn1_21 n1_21 VSSA cparasitic c=1.6f
XCn1_22 n1_22 VSSA cparasitic c=1.6f
XCn1_23 n1_23 VSSA cparasitic c=1.6f
XCn1_24 n1_24 VSSA cparasitic c=1.6f
XCn1_25 n1_25 VSSA cparasitic c=1.6f
XCn1_26 n1_26 VSSA cparasitic c=1.6f
XCn1_27 n1_27 VSSA cparasitic c=1.6f
XCn1_28 n1_28 VSSA cparasitic c=1.6f
XCn1_29 n1_29 VSSA cparasitic c=1.6f
XCn1_30 n1_30 VSSA cparasitic c=1.6f
XCn1_31 n1_31 VSSA cparasitic c=1.6f
XCn1_32 n1_32 VSSA cparasitic c=1.6f
XCn1_33 n1_33 VSSA cparasitic c=1.6f
XCn1_34 n1_34 VSSA cparasitic c=1.6f
XCn1_35 n1_35 VSSA cparasitic c=1.6f
XCn1_36 n1_36 VSSA cparasitic c=1.6f
XCn1_37 n1_37 VSSA cparasitic c=1.6f
XCn1_38 n1_38 VSSA cparasitic c=1.6f
XCn1_39 n1_39 VSSA cparasitic c=1.6f
XCn1_40 n1_40 VSSA cparasitic c=1.6f
XCn1_41 n1_41 VSSA cparasitic c=1.6f
XCn1_42 n1_42 VSSA cparasitic c=1.6f
XCn1_43 n1_43 VSSA cparasitic c=1.6f
XCn1_44 n1_44 VSSA cparasitic c=1.6f
XCn1_45 n1_45 VSSA cparasitic c=1.6f
XCn1_46 n1_46 VSSA cparasitic c=1.6f
XCn1_47 n1_47 VSSA cparasitic c=1.6f
XCn1_48 n1_48 VSSA cparasitic c=1.6f
XCn1_49 n1_49 VSSA cparasitic c=1.6f
XCn1_50 n1_50 VSSA cparasitic c=1.6f
XCn1_51 n1_51 VSSA cparasitic c=1.6f
XCn1_52 n1_52 VSSA cparasitic c=1.6f
XCn1_53 n1_53 VSSA cparasitic c=1.6f
XCn1_54 n1_54 VSSA cparasitic c=1.6f
XCn1_55 n1_55 VSSA cparasitic c=1.6f
XCn1_56 n1_56 VSSA cparasitic c=1.6f
XCn1_57 n1_57 VSSA cparasitic c=1.6f
XCn1_58 n1_58 VSSA cparasitic c=1.6f
XCn1_59 n1_59 VSSA cparasitic c=1.6f
XCn1_60 n1_60 VSSA cparasitic c=1.6f
XCn1_61 n1_61 VSSA cparasitic c=1.6f
XCn1_62 n1_62 VSSA cparasitic c=1.6f
XCn1_63 n1_63 VSSA cparasitic c=1.6f
XCn2_0 n2_0 VSSA cparasitic c=2.2f
XCn2_1 n2_1 VSSA cparasitic c=2.2f
XCn2_2 n2_2 VSSA cparasitic c=2.2f
XCn2_3 n2_3 VSSA cparasitic c=2.2f
XCn2_4 n2_4 VSSA cparasitic c=2.2f
XCn2_5 n2_5 VSSA cparasitic c=2.2f
XCn2_6 n2_6 VSSA cparasitic c=2.2f
XCn2_7 n2_7 VSSA cparasitic c=2.2f
XCn2_8 n2_8 VSSA cparasitic c=2.2f
XCn2_9 n2_9 VSSA cparasitic c=2.2f
XCn2_10 n2_10 VSSA cparasitic c=2.2f
XCn2_11 n2_11 VSSA cparasitic c=2.2f
XCn2_12 n2_12 VSSA cparasitic c=2.2f
XCn2_13 n2_13 VSSA cparasitic c=2.2f
XCn2_14 n2_14 VSSA cparasitic c=2.2f
XCn2_15 n2_15 VSSA cparasitic c=2.2f
XCn2_16 n2_16 VSSA cparasitic c=2.2f
XCn2_17 n2_17 VSSA cparasitic c=2.2f
XCn2_18 n2_18 VSSA cparasitic c=2.2f
XCn2_19 n2_19 VSSA cparasitic c=2.2f
XCn2_20 n2_20 VSSA cparasitic c=2.2f
XCn2_21 n2_21 VSSA cparasitic c=2.2f
XCn2_22 n2_22 VSSA cparasitic c=2.2f
XCn2_23 n2_23 VSSA cparasitic c=2.2f
XCn2_24 n2_24 VSSA cparasitic c=2.2f
XCn2_25 n2_25 VSSA cparasitic c=2.2f
XCn2_26 n2_26 VSSA cparasitic c=2.2f
XCn2_27 n2_27 VSSA cparasitic c=2.2f
XCn2_28 n2_28 VSSA cparasitic c=2.2f
XCn2_29 n2_29 VSSA cparasitic c=2.2f
XCn2_30 n2_30 VSSA cparasitic c=2.2f
XCn2_31 n2_31 VSSA cparasitic c=2.2f
XCn3_0 n3_0 VSSA cparasitic c=3.4f
XCn3_1 n3_1 VSSA cparasitic c=3.4f
XCn3_2 n3_2 VSSA cparasitic c=3.4f
XCn3_3 n3_3 VSSA cparasitic c=3.4f
XCn3_4 n3_4 VSSA cparasitic c=3.4f
XCn3_5 n3_5 VSSA cparasitic c=3.4f
XCn3_6 n3_6 VSSA cparasitic c=3.4f
XCn3_7 n3_7 VSSA cparasitic c=3.4f
XCn3_8 n3_8 VSSA cparasitic c=3.4f
XCn3_9 n3_9 VSSA cparasitic c=3.4f
XCn3_10 n3_10 VSSA cparasitic c=3.4f
XCn3_11 n3_11 VSSA cparasitic c=3.4f
XCn3_12 n3_12 VSSA cparasitic c=3.4f
XCn3_13 n3_13 VSSA cparasitic c=3.4f
XCn3_14 n3_14 VSSA cparasitic c=3.4f
XCn3_15 n3_15 VSSA cparasitic c=3.4f
XCn4_0 n4_0 VSSA cparasitic c=5.8f
XCn4_1 n4_1 VSSA cparasitic c=5.8f
XCn4_2 n4_2 VSSA cparasitic c=5.8f
XCn4_3 n4_3 VSSA cparasitic c=5.8f
XCn4_4 n4_4 VSSA cparasitic c=5.8f
XCn4_5 n4_5 VSSA cparasitic c=5.8f
XCn4_6 n4_6 VSSA cparasitic c=5.8f
XCn4_7 n4_7 VSSA cparasitic c=5.8f
XCn5_0 n5_0 VSSA cparasitic c=10.6f
XCn5_1 n5_1 VSSA cparasitic c=10.6f
XCn5_2 n5_2 VSSA cparasitic c=10.6f
XCn5_3 n5_3 VSSA cparasitic c=10.6f
XCn6_0 n6_0 VSSA cparasitic c=20.2f
XCn6_1 n6_1 VSSA cparasitic c=20.2f
XCTOP TOP VSSA cparasitic c=39.4f

* select line wires
XCA0 A0 VSSA cparasitic c=76.8f
XCAB0 AB0 VSSA cparasitic c=76.8f
XCA1 A1 VSSA cparasitic c=76.8f
XCAB1 AB1 VSSA cparasitic c=76.8f
XCA2 A2 VSSA cparasitic c=76.8f
XCAB2 AB2 VSSA cparasitic c=76.8f
XCA3 A3 VSSA cparasitic c=76.8f
XCAB3 AB3 VSSA cparasitic c=76.8f
XCA4 A4 VSSA cparasitic c=76.8f
XCAB4 AB4 VSSA cparasitic c=76.8f
XCA5 A5 VSSA cparasitic c=76.8f
XCAB5 AB5 VSSA cparasitic c=76.8f
XCA6 A6 VSSA cparasitic c=76.8f
XCAB6 AB6 VSSA cparasitic c=76.8f

.ends tree7
