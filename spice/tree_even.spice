* even switch tree
* written by sizing/size_string.py

.subckt tree_even
+ T0 T2 T4 T6 T8 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 T32 T34 T36 T38
+ T40 T42 T44 T46 T48 T50 T52 T54 T56 T58 T60 T62 T64 T66 T68 T70 T72 T74 T76 T78
+ T80 T82 T84 T86 T88 T90 T92 T94 T96 T98 T100 T102 T104 T106 T108 T110 T112 T114 T116 T118
+ T120 T122 T124 T126 T128 T130 T132 T134 T136 T138 T140 T142 T144 T146 T148 T150 T152 T154 T156 T158
+ T160 T162 T164 T166 T168 T170 T172 T174 T176 T178 T180 T182 T184 T186 T188 T190 T192 T194 T196 T198
+ T200 T202 T204 T206 T208 T210 T212 T214 T216 T218 T220 T222 T224 T226 T228 T230 T232 T234 T236 T238
+ T240 T242 T244 T246 T248 T250 T252 T254 T256 REF0 A0 A1 A2 A3 A4 A5 A6 A7 AB0 AB1
+ AB2 AB3 AB4 AB5 AB6 AB7 VDDA VSSA

* taps 0 to 254, root on while A7 is low
Xtree
+ T0 T2 T4 T6 T8 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 T32 T34 T36 T38
+ T40 T42 T44 T46 T48 T50 T52 T54 T56 T58 T60 T62 T64 T66 T68 T70 T72 T74 T76 T78
+ T80 T82 T84 T86 T88 T90 T92 T94 T96 T98 T100 T102 T104 T106 T108 T110 T112 T114 T116 T118
+ T120 T122 T124 T126 T128 T130 T132 T134 T136 T138 T140 T142 T144 T146 T148 T150 T152 T154 T156 T158
+ T160 T162 T164 T166 T168 T170 T172 T174 T176 T178 T180 T182 T184 T186 T188 T190 T192 T194 T196 T198
+ T200 T202 T204 T206 T208 T210 T212 T214 T216 T218 T220 T222 T224 T226 T228 T230 T232 T234 T236 T238
+ T240 T242 T244 T246 T248 T250 T252 T254 REF0 A0 A1 A2 A3 A4 A5 A6 AB0 AB1 AB2 AB3
+ AB4 AB5 AB6 AB7 A7 VDDA VSSA tree7

* tap 256 while A7 is high
XN256 T256 A7 REF0 VSSA sg13_hv_nmos w=1.25u l=0.45u ng=1 ; leaf size, the only gate on its path, small for leakage into REF0
XP256 T256 AB7 REF0 VDDA sg13_hv_pmos w=3.75u l=0.45u ng=1 ; 3 x nMOS, conducts alone at REFH

* select line wires
XCA7 A7 VSSA cparasitic c=76.8f
XCAB7 AB7 VSSA cparasitic c=76.8f

.ends tree_even
