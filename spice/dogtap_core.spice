* dogtap core
.subckt dogtap_core D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 REFH REFL OUT SENSE VDDA VDDD VSSA VSSD

* decode
XDEC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ A_ODD0 A_ODD1 A_ODD2 A_ODD3 A_ODD4 A_ODD5 A_ODD6 A_EVEN0 A_EVEN1 A_EVEN2 A_EVEN3 A_EVEN4 A_EVEN5
+ A_EVEN6 A_EVEN7 S0 S1 S2 S3 VDDD VSSD dogtap_decode

* power-on reset, holds the level shifters at code 0 until VDDA is up
XPOR PORB VDDA VSSA por

* level shifters
XLSO0 A_ODD0 AO0 AOB0 PORB VDDD VDDA VSSA levelshift
XLSO1 A_ODD1 AO1 AOB1 PORB VDDD VDDA VSSA levelshift
XLSO2 A_ODD2 AO2 AOB2 PORB VDDD VDDA VSSA levelshift
XLSO3 A_ODD3 AO3 AOB3 PORB VDDD VDDA VSSA levelshift
XLSO4 A_ODD4 AO4 AOB4 PORB VDDD VDDA VSSA levelshift
XLSO5 A_ODD5 AO5 AOB5 PORB VDDD VDDA VSSA levelshift
XLSO6 A_ODD6 AO6 AOB6 PORB VDDD VDDA VSSA levelshift
XLSE0 A_EVEN0 AE0 AEB0 PORB VDDD VDDA VSSA levelshift
XLSE1 A_EVEN1 AE1 AEB1 PORB VDDD VDDA VSSA levelshift
XLSE2 A_EVEN2 AE2 AEB2 PORB VDDD VDDA VSSA levelshift
XLSE3 A_EVEN3 AE3 AEB3 PORB VDDD VDDA VSSA levelshift
XLSE4 A_EVEN4 AE4 AEB4 PORB VDDD VDDA VSSA levelshift
XLSE5 A_EVEN5 AE5 AEB5 PORB VDDD VDDA VSSA levelshift
XLSE6 A_EVEN6 AE6 AEB6 PORB VDDD VDDA VSSA levelshift
XLSE7 A_EVEN7 AE7 AEB7 PORB VDDD VDDA VSSA levelshift
XLSS0 S0 SH0 SHB0 PORB VDDD VDDA VSSA levelshift
XLSS1 S1 SH1 SHB1 PORB VDDD VDDA VSSA levelshift
XLSS2 S2 SH2 SHB2 PORB VDDD VDDA VSSA levelshift
XLSS3 S3 SH3 SHB3 PORB VDDD VDDA VSSA levelshift

* string, REFL and REFH are its end taps
XSTRING REFL
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27
+ T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52
+ T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77
+ T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99 T100 T101
+ T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119 T120 T121
+ T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139 T140 T141
+ T142 T143 T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159 T160 T161
+ T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175 T176 T177 T178 T179 T180 T181
+ T182 T183 T184 T185 T186 T187 T188 T189 T190 T191 T192 T193 T194 T195 T196 T197 T198 T199 T200 T201
+ T202 T203 T204 T205 T206 T207 T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221
+ T222 T223 T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239 T240 T241
+ T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255 REFH VSSA rstring

* odd taps, root always on
XODD
+ T1 T3 T5 T7 T9 T11 T13 T15 T17 T19 T21 T23 T25 T27 T29 T31 T33 T35 T37 T39 T41 T43 T45 T47 T49 T51
+ T53 T55 T57 T59 T61 T63 T65 T67 T69 T71 T73 T75 T77 T79 T81 T83 T85 T87 T89 T91 T93 T95 T97 T99 T101
+ T103 T105 T107 T109 T111 T113 T115 T117 T119 T121 T123 T125 T127 T129 T131 T133 T135 T137 T139 T141
+ T143 T145 T147 T149 T151 T153 T155 T157 T159 T161 T163 T165 T167 T169 T171 T173 T175 T177 T179 T181
+ T183 T185 T187 T189 T191 T193 T195 T197 T199 T201 T203 T205 T207 T209 T211 T213 T215 T217 T219 T221
+ T223 T225 T227 T229 T231 T233 T235 T237 T239 T241 T243 T245 T247 T249 T251 T253 T255 REF1 AO0 AO1
+ AO2 AO3 AO4 AO5 AO6 AOB0 AOB1 AOB2 AOB3 AOB4 AOB5 AOB6 VDDA VSSA VDDA VSSA tree7

* even taps
XEVEN REFL
+ T2 T4 T6 T8 T10 T12 T14 T16 T18 T20 T22 T24 T26 T28 T30 T32 T34 T36 T38 T40 T42 T44 T46 T48 T50 T52
+ T54 T56 T58 T60 T62 T64 T66 T68 T70 T72 T74 T76 T78 T80 T82 T84 T86 T88 T90 T92 T94 T96 T98 T100
+ T102 T104 T106 T108 T110 T112 T114 T116 T118 T120 T122 T124 T126 T128 T130 T132 T134 T136 T138 T140
+ T142 T144 T146 T148 T150 T152 T154 T156 T158 T160 T162 T164 T166 T168 T170 T172 T174 T176 T178 T180
+ T182 T184 T186 T188 T190 T192 T194 T196 T198 T200 T202 T204 T206 T208 T210 T212 T214 T216 T218 T220
+ T222 T224 T226 T228 T230 T232 T234 T236 T238 T240 T242 T244 T246 T248 T250 T252 T254 REFH REF0 AE0
+ AE1 AE2 AE3 AE4 AE5 AE6 AE7 AEB0 AEB1 AEB2 AEB3 AEB4 AEB5 AEB6 AEB7 VDDA VSSA tree_even

* bias and buffer
XBIAS IBN IBP VDDA VSSA bias
XBUF REF0 REF1 SH0 SH1 SH2 SH3 SHB0 SHB1 SHB2 SHB3 OUT SENSE IBN IBP VDDA VSSA buffer
.ends dogtap_core
