* resistor string
* written by sizing/size_string.py

.subckt rstring
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19
+ T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39
+ T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59
+ T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70 T71 T72 T73 T74 T75 T76 T77 T78 T79
+ T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93 T94 T95 T96 T97 T98 T99
+ T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113 T114 T115 T116 T117 T118 T119
+ T120 T121 T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132 T133 T134 T135 T136 T137 T138 T139
+ T140 T141 T142 T143 T144 T145 T146 T147 T148 T149 T150 T151 T152 T153 T154 T155 T156 T157 T158 T159
+ T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170 T171 T172 T173 T174 T175 T176 T177 T178 T179
+ T180 T181 T182 T183 T184 T185 T186 T187 T188 T189 T190 T191 T192 T193 T194 T195 T196 T197 T198 T199
+ T200 T201 T202 T203 T204 T205 T206 T207 T208 T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219
+ T220 T221 T222 T223 T224 T225 T226 T227 T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239
+ T240 T241 T242 T243 T244 T245 T246 T247 T248 T249 T250 T251 T252 T253 T254 T255 T256 VSSA

* units, terminal 1 toward the higher tap
XR1 T1 T0 VSSA rppd w=7u l=2.26u b=0 ; 93.80 Ohm for 24 kOhm, sigma 0.38 % for the pin error budget
XR2 T2 T1 VSSA rppd w=7u l=2.26u b=0
XR3 T3 T2 VSSA rppd w=7u l=2.26u b=0
XR4 T4 T3 VSSA rppd w=7u l=2.26u b=0
XR5 T5 T4 VSSA rppd w=7u l=2.26u b=0
XR6 T6 T5 VSSA rppd w=7u l=2.26u b=0
XR7 T7 T6 VSSA rppd w=7u l=2.26u b=0
XR8 T8 T7 VSSA rppd w=7u l=2.26u b=0
XR9 T9 T8 VSSA rppd w=7u l=2.26u b=0
XR10 T10 T9 VSSA rppd w=7u l=2.26u b=0
XR11 T11 T10 VSSA rppd w=7u l=2.26u b=0
XR12 T12 T11 VSSA rppd w=7u l=2.26u b=0
XR13 T13 T12 VSSA rppd w=7u l=2.26u b=0
XR14 T14 T13 VSSA rppd w=7u l=2.26u b=0
XR15 T15 T14 VSSA rppd w=7u l=2.26u b=0
XR16 T16 T15 VSSA rppd w=7u l=2.26u b=0
XR17 T17 T16 VSSA rppd w=7u l=2.26u b=0
XR18 T18 T17 VSSA rppd w=7u l=2.26u b=0
XR19 T19 T18 VSSA rppd w=7u l=2.26u b=0
XR20 T20 T19 VSSA rppd w=7u l=2.26u b=0
XR21 T21 T20 VSSA rppd w=7u l=2.26u b=0
XR22 T22 T21 VSSA rppd w=7u l=2.26u b=0
XR23 T23 T22 VSSA rppd w=7u l=2.26u b=0
XR24 T24 T23 VSSA rppd w=7u l=2.26u b=0
XR25 T25 T24 VSSA rppd w=7u l=2.26u b=0
XR26 T26 T25 VSSA rppd w=7u l=2.26u b=0
XR27 T27 T26 VSSA rppd w=7u l=2.26u b=0
XR28 T28 T27 VSSA rppd w=7u l=2.26u b=0
XR29 T29 T28 VSSA rppd w=7u l=2.26u b=0
XR30 T30 T29 VSSA rppd w=7u l=2.26u b=0
XR31 T31 T30 VSSA rppd w=7u l=2.26u b=0
XR32 T32 T31 VSSA rppd w=7u l=2.26u b=0
XR33 T33 T32 VSSA rppd w=7u l=2.26u b=0
XR34 T34 T33 VSSA rppd w=7u l=2.26u b=0
XR35 T35 T34 VSSA rppd w=7u l=2.26u b=0
XR36 T36 T35 VSSA rppd w=7u l=2.26u b=0
XR37 T37 T36 VSSA rppd w=7u l=2.26u b=0
XR38 T38 T37 VSSA rppd w=7u l=2.26u b=0
XR39 T39 T38 VSSA rppd w=7u l=2.26u b=0
XR40 T40 T39 VSSA rppd w=7u l=2.26u b=0
XR41 T41 T40 VSSA rppd w=7u l=2.26u b=0
XR42 T42 T41 VSSA rppd w=7u l=2.26u b=0
XR43 T43 T42 VSSA rppd w=7u l=2.26u b=0
XR44 T44 T43 VSSA rppd w=7u l=2.26u b=0
XR45 T45 T44 VSSA rppd w=7u l=2.26u b=0
XR46 T46 T45 VSSA rppd w=7u l=2.26u b=0
XR47 T47 T46 VSSA rppd w=7u l=2.26u b=0
XR48 T48 T47 VSSA rppd w=7u l=2.26u b=0
XR49 T49 T48 VSSA rppd w=7u l=2.26u b=0
XR50 T50 T49 VSSA rppd w=7u l=2.26u b=0
XR51 T51 T50 VSSA rppd w=7u l=2.26u b=0
XR52 T52 T51 VSSA rppd w=7u l=2.26u b=0
XR53 T53 T52 VSSA rppd w=7u l=2.26u b=0
XR54 T54 T53 VSSA rppd w=7u l=2.26u b=0
XR55 T55 T54 VSSA rppd w=7u l=2.26u b=0
XR56 T56 T55 VSSA rppd w=7u l=2.26u b=0
XR57 T57 T56 VSSA rppd w=7u l=2.26u b=0
XR58 T58 T57 VSSA rppd w=7u l=2.26u b=0
XR59 T59 T58 VSSA rppd w=7u l=2.26u b=0
XR60 T60 T59 VSSA rppd w=7u l=2.26u b=0
XR61 T61 T60 VSSA rppd w=7u l=2.26u b=0
XR62 T62 T61 VSSA rppd w=7u l=2.26u b=0
XR63 T63 T62 VSSA rppd w=7u l=2.26u b=0
XR64 T64 T63 VSSA rppd w=7u l=2.26u b=0
XR65 T65 T64 VSSA rppd w=7u l=2.26u b=0
XR66 T66 T65 VSSA rppd w=7u l=2.26u b=0
XR67 T67 T66 VSSA rppd w=7u l=2.26u b=0
XR68 T68 T67 VSSA rppd w=7u l=2.26u b=0
XR69 T69 T68 VSSA rppd w=7u l=2.26u b=0
XR70 T70 T69 VSSA rppd w=7u l=2.26u b=0
XR71 T71 T70 VSSA rppd w=7u l=2.26u b=0
XR72 T72 T71 VSSA rppd w=7u l=2.26u b=0
XR73 T73 T72 VSSA rppd w=7u l=2.26u b=0
XR74 T74 T73 VSSA rppd w=7u l=2.26u b=0
XR75 T75 T74 VSSA rppd w=7u l=2.26u b=0
XR76 T76 T75 VSSA rppd w=7u l=2.26u b=0
XR77 T77 T76 VSSA rppd w=7u l=2.26u b=0
XR78 T78 T77 VSSA rppd w=7u l=2.26u b=0
XR79 T79 T78 VSSA rppd w=7u l=2.26u b=0
XR80 T80 T79 VSSA rppd w=7u l=2.26u b=0
XR81 T81 T80 VSSA rppd w=7u l=2.26u b=0
XR82 T82 T81 VSSA rppd w=7u l=2.26u b=0
XR83 T83 T82 VSSA rppd w=7u l=2.26u b=0
XR84 T84 T83 VSSA rppd w=7u l=2.26u b=0
XR85 T85 T84 VSSA rppd w=7u l=2.26u b=0
XR86 T86 T85 VSSA rppd w=7u l=2.26u b=0
XR87 T87 T86 VSSA rppd w=7u l=2.26u b=0
XR88 T88 T87 VSSA rppd w=7u l=2.26u b=0
XR89 T89 T88 VSSA rppd w=7u l=2.26u b=0
XR90 T90 T89 VSSA rppd w=7u l=2.26u b=0
XR91 T91 T90 VSSA rppd w=7u l=2.26u b=0
XR92 T92 T91 VSSA rppd w=7u l=2.26u b=0
XR93 T93 T92 VSSA rppd w=7u l=2.26u b=0
XR94 T94 T93 VSSA rppd w=7u l=2.26u b=0
XR95 T95 T94 VSSA rppd w=7u l=2.26u b=0
XR96 T96 T95 VSSA rppd w=7u l=2.26u b=0
XR97 T97 T96 VSSA rppd w=7u l=2.26u b=0
XR98 T98 T97 VSSA rppd w=7u l=2.26u b=0
XR99 T99 T98 VSSA rppd w=7u l=2.26u b=0
XR100 T100 T99 VSSA rppd w=7u l=2.26u b=0
XR101 T101 T100 VSSA rppd w=7u l=2.26u b=0
XR102 T102 T101 VSSA rppd w=7u l=2.26u b=0
XR103 T103 T102 VSSA rppd w=7u l=2.26u b=0
XR104 T104 T103 VSSA rppd w=7u l=2.26u b=0
XR105 T105 T104 VSSA rppd w=7u l=2.26u b=0
XR106 T106 T105 VSSA rppd w=7u l=2.26u b=0
XR107 T107 T106 VSSA rppd w=7u l=2.26u b=0
XR108 T108 T107 VSSA rppd w=7u l=2.26u b=0
XR109 T109 T108 VSSA rppd w=7u l=2.26u b=0
XR110 T110 T109 VSSA rppd w=7u l=2.26u b=0
XR111 T111 T110 VSSA rppd w=7u l=2.26u b=0
XR112 T112 T111 VSSA rppd w=7u l=2.26u b=0
XR113 T113 T112 VSSA rppd w=7u l=2.26u b=0
XR114 T114 T113 VSSA rppd w=7u l=2.26u b=0
XR115 T115 T114 VSSA rppd w=7u l=2.26u b=0
XR116 T116 T115 VSSA rppd w=7u l=2.26u b=0
XR117 T117 T116 VSSA rppd w=7u l=2.26u b=0
XR118 T118 T117 VSSA rppd w=7u l=2.26u b=0
XR119 T119 T118 VSSA rppd w=7u l=2.26u b=0
XR120 T120 T119 VSSA rppd w=7u l=2.26u b=0
XR121 T121 T120 VSSA rppd w=7u l=2.26u b=0
XR122 T122 T121 VSSA rppd w=7u l=2.26u b=0
XR123 T123 T122 VSSA rppd w=7u l=2.26u b=0
XR124 T124 T123 VSSA rppd w=7u l=2.26u b=0
XR125 T125 T124 VSSA rppd w=7u l=2.26u b=0
XR126 T126 T125 VSSA rppd w=7u l=2.26u b=0
XR127 T127 T126 VSSA rppd w=7u l=2.26u b=0
XR128 T128 T127 VSSA rppd w=7u l=2.26u b=0
XR129 T129 T128 VSSA rppd w=7u l=2.26u b=0
XR130 T130 T129 VSSA rppd w=7u l=2.26u b=0
XR131 T131 T130 VSSA rppd w=7u l=2.26u b=0
XR132 T132 T131 VSSA rppd w=7u l=2.26u b=0
XR133 T133 T132 VSSA rppd w=7u l=2.26u b=0
XR134 T134 T133 VSSA rppd w=7u l=2.26u b=0
XR135 T135 T134 VSSA rppd w=7u l=2.26u b=0
XR136 T136 T135 VSSA rppd w=7u l=2.26u b=0
XR137 T137 T136 VSSA rppd w=7u l=2.26u b=0
XR138 T138 T137 VSSA rppd w=7u l=2.26u b=0
XR139 T139 T138 VSSA rppd w=7u l=2.26u b=0
XR140 T140 T139 VSSA rppd w=7u l=2.26u b=0
XR141 T141 T140 VSSA rppd w=7u l=2.26u b=0
XR142 T142 T141 VSSA rppd w=7u l=2.26u b=0
XR143 T143 T142 VSSA rppd w=7u l=2.26u b=0
XR144 T144 T143 VSSA rppd w=7u l=2.26u b=0
XR145 T145 T144 VSSA rppd w=7u l=2.26u b=0
XR146 T146 T145 VSSA rppd w=7u l=2.26u b=0
XR147 T147 T146 VSSA rppd w=7u l=2.26u b=0
XR148 T148 T147 VSSA rppd w=7u l=2.26u b=0
XR149 T149 T148 VSSA rppd w=7u l=2.26u b=0
XR150 T150 T149 VSSA rppd w=7u l=2.26u b=0
XR151 T151 T150 VSSA rppd w=7u l=2.26u b=0
XR152 T152 T151 VSSA rppd w=7u l=2.26u b=0
XR153 T153 T152 VSSA rppd w=7u l=2.26u b=0
XR154 T154 T153 VSSA rppd w=7u l=2.26u b=0
XR155 T155 T154 VSSA rppd w=7u l=2.26u b=0
XR156 T156 T155 VSSA rppd w=7u l=2.26u b=0
XR157 T157 T156 VSSA rppd w=7u l=2.26u b=0
XR158 T158 T157 VSSA rppd w=7u l=2.26u b=0
XR159 T159 T158 VSSA rppd w=7u l=2.26u b=0
XR160 T160 T159 VSSA rppd w=7u l=2.26u b=0
XR161 T161 T160 VSSA rppd w=7u l=2.26u b=0
XR162 T162 T161 VSSA rppd w=7u l=2.26u b=0
XR163 T163 T162 VSSA rppd w=7u l=2.26u b=0
XR164 T164 T163 VSSA rppd w=7u l=2.26u b=0
XR165 T165 T164 VSSA rppd w=7u l=2.26u b=0
XR166 T166 T165 VSSA rppd w=7u l=2.26u b=0
XR167 T167 T166 VSSA rppd w=7u l=2.26u b=0
XR168 T168 T167 VSSA rppd w=7u l=2.26u b=0
XR169 T169 T168 VSSA rppd w=7u l=2.26u b=0
XR170 T170 T169 VSSA rppd w=7u l=2.26u b=0
XR171 T171 T170 VSSA rppd w=7u l=2.26u b=0
XR172 T172 T171 VSSA rppd w=7u l=2.26u b=0
XR173 T173 T172 VSSA rppd w=7u l=2.26u b=0
XR174 T174 T173 VSSA rppd w=7u l=2.26u b=0
XR175 T175 T174 VSSA rppd w=7u l=2.26u b=0
XR176 T176 T175 VSSA rppd w=7u l=2.26u b=0
XR177 T177 T176 VSSA rppd w=7u l=2.26u b=0
XR178 T178 T177 VSSA rppd w=7u l=2.26u b=0
XR179 T179 T178 VSSA rppd w=7u l=2.26u b=0
XR180 T180 T179 VSSA rppd w=7u l=2.26u b=0
XR181 T181 T180 VSSA rppd w=7u l=2.26u b=0
XR182 T182 T181 VSSA rppd w=7u l=2.26u b=0
XR183 T183 T182 VSSA rppd w=7u l=2.26u b=0
XR184 T184 T183 VSSA rppd w=7u l=2.26u b=0
XR185 T185 T184 VSSA rppd w=7u l=2.26u b=0
XR186 T186 T185 VSSA rppd w=7u l=2.26u b=0
XR187 T187 T186 VSSA rppd w=7u l=2.26u b=0
XR188 T188 T187 VSSA rppd w=7u l=2.26u b=0
XR189 T189 T188 VSSA rppd w=7u l=2.26u b=0
XR190 T190 T189 VSSA rppd w=7u l=2.26u b=0
XR191 T191 T190 VSSA rppd w=7u l=2.26u b=0
XR192 T192 T191 VSSA rppd w=7u l=2.26u b=0
XR193 T193 T192 VSSA rppd w=7u l=2.26u b=0
XR194 T194 T193 VSSA rppd w=7u l=2.26u b=0
XR195 T195 T194 VSSA rppd w=7u l=2.26u b=0
XR196 T196 T195 VSSA rppd w=7u l=2.26u b=0
XR197 T197 T196 VSSA rppd w=7u l=2.26u b=0
XR198 T198 T197 VSSA rppd w=7u l=2.26u b=0
XR199 T199 T198 VSSA rppd w=7u l=2.26u b=0
XR200 T200 T199 VSSA rppd w=7u l=2.26u b=0
XR201 T201 T200 VSSA rppd w=7u l=2.26u b=0
XR202 T202 T201 VSSA rppd w=7u l=2.26u b=0
XR203 T203 T202 VSSA rppd w=7u l=2.26u b=0
XR204 T204 T203 VSSA rppd w=7u l=2.26u b=0
XR205 T205 T204 VSSA rppd w=7u l=2.26u b=0
XR206 T206 T205 VSSA rppd w=7u l=2.26u b=0
XR207 T207 T206 VSSA rppd w=7u l=2.26u b=0
XR208 T208 T207 VSSA rppd w=7u l=2.26u b=0
XR209 T209 T208 VSSA rppd w=7u l=2.26u b=0
XR210 T210 T209 VSSA rppd w=7u l=2.26u b=0
XR211 T211 T210 VSSA rppd w=7u l=2.26u b=0
XR212 T212 T211 VSSA rppd w=7u l=2.26u b=0
XR213 T213 T212 VSSA rppd w=7u l=2.26u b=0
XR214 T214 T213 VSSA rppd w=7u l=2.26u b=0
XR215 T215 T214 VSSA rppd w=7u l=2.26u b=0
XR216 T216 T215 VSSA rppd w=7u l=2.26u b=0
XR217 T217 T216 VSSA rppd w=7u l=2.26u b=0
XR218 T218 T217 VSSA rppd w=7u l=2.26u b=0
XR219 T219 T218 VSSA rppd w=7u l=2.26u b=0
XR220 T220 T219 VSSA rppd w=7u l=2.26u b=0
XR221 T221 T220 VSSA rppd w=7u l=2.26u b=0
XR222 T222 T221 VSSA rppd w=7u l=2.26u b=0
XR223 T223 T222 VSSA rppd w=7u l=2.26u b=0
XR224 T224 T223 VSSA rppd w=7u l=2.26u b=0
XR225 T225 T224 VSSA rppd w=7u l=2.26u b=0
XR226 T226 T225 VSSA rppd w=7u l=2.26u b=0
XR227 T227 T226 VSSA rppd w=7u l=2.26u b=0
XR228 T228 T227 VSSA rppd w=7u l=2.26u b=0
XR229 T229 T228 VSSA rppd w=7u l=2.26u b=0
XR230 T230 T229 VSSA rppd w=7u l=2.26u b=0
XR231 T231 T230 VSSA rppd w=7u l=2.26u b=0
XR232 T232 T231 VSSA rppd w=7u l=2.26u b=0
XR233 T233 T232 VSSA rppd w=7u l=2.26u b=0
XR234 T234 T233 VSSA rppd w=7u l=2.26u b=0
XR235 T235 T234 VSSA rppd w=7u l=2.26u b=0
XR236 T236 T235 VSSA rppd w=7u l=2.26u b=0
XR237 T237 T236 VSSA rppd w=7u l=2.26u b=0
XR238 T238 T237 VSSA rppd w=7u l=2.26u b=0
XR239 T239 T238 VSSA rppd w=7u l=2.26u b=0
XR240 T240 T239 VSSA rppd w=7u l=2.26u b=0
XR241 T241 T240 VSSA rppd w=7u l=2.26u b=0
XR242 T242 T241 VSSA rppd w=7u l=2.26u b=0
XR243 T243 T242 VSSA rppd w=7u l=2.26u b=0
XR244 T244 T243 VSSA rppd w=7u l=2.26u b=0
XR245 T245 T244 VSSA rppd w=7u l=2.26u b=0
XR246 T246 T245 VSSA rppd w=7u l=2.26u b=0
XR247 T247 T246 VSSA rppd w=7u l=2.26u b=0
XR248 T248 T247 VSSA rppd w=7u l=2.26u b=0
XR249 T249 T248 VSSA rppd w=7u l=2.26u b=0
XR250 T250 T249 VSSA rppd w=7u l=2.26u b=0
XR251 T251 T250 VSSA rppd w=7u l=2.26u b=0
XR252 T252 T251 VSSA rppd w=7u l=2.26u b=0
XR253 T253 T252 VSSA rppd w=7u l=2.26u b=0
XR254 T254 T253 VSSA rppd w=7u l=2.26u b=0
XR255 T255 T254 VSSA rppd w=7u l=2.26u b=0
XR256 T256 T255 VSSA rppd w=7u l=2.26u b=0

* tap wires to the tree leaves
XC0 T0 VSSA cparasitic c=2f
XC1 T1 VSSA cparasitic c=2f
XC2 T2 VSSA cparasitic c=2f
XC3 T3 VSSA cparasitic c=2f
XC4 T4 VSSA cparasitic c=2f
XC5 T5 VSSA cparasitic c=2f
XC6 T6 VSSA cparasitic c=2f
XC7 T7 VSSA cparasitic c=2f
XC8 T8 VSSA cparasitic c=2f
XC9 T9 VSSA cparasitic c=2f
XC10 T10 VSSA cparasitic c=2f
XC11 T11 VSSA cparasitic c=2f
XC12 T12 VSSA cparasitic c=2f
XC13 T13 VSSA cparasitic c=2f
XC14 T14 VSSA cparasitic c=2f
XC15 T15 VSSA cparasitic c=2f
XC16 T16 VSSA cparasitic c=2f
XC17 T17 VSSA cparasitic c=2f
XC18 T18 VSSA cparasitic c=2f
XC19 T19 VSSA cparasitic c=2f
XC20 T20 VSSA cparasitic c=2f
XC21 T21 VSSA cparasitic c=2f
XC22 T22 VSSA cparasitic c=2f
XC23 T23 VSSA cparasitic c=2f
XC24 T24 VSSA cparasitic c=2f
XC25 T25 VSSA cparasitic c=2f
XC26 T26 VSSA cparasitic c=2f
XC27 T27 VSSA cparasitic c=2f
XC28 T28 VSSA cparasitic c=2f
XC29 T29 VSSA cparasitic c=2f
XC30 T30 VSSA cparasitic c=2f
XC31 T31 VSSA cparasitic c=2f
XC32 T32 VSSA cparasitic c=2f
XC33 T33 VSSA cparasitic c=2f
XC34 T34 VSSA cparasitic c=2f
XC35 T35 VSSA cparasitic c=2f
XC36 T36 VSSA cparasitic c=2f
XC37 T37 VSSA cparasitic c=2f
XC38 T38 VSSA cparasitic c=2f
XC39 T39 VSSA cparasitic c=2f
XC40 T40 VSSA cparasitic c=2f
XC41 T41 VSSA cparasitic c=2f
XC42 T42 VSSA cparasitic c=2f
XC43 T43 VSSA cparasitic c=2f
XC44 T44 VSSA cparasitic c=2f
XC45 T45 VSSA cparasitic c=2f
XC46 T46 VSSA cparasitic c=2f
XC47 T47 VSSA cparasitic c=2f
XC48 T48 VSSA cparasitic c=2f
XC49 T49 VSSA cparasitic c=2f
XC50 T50 VSSA cparasitic c=2f
XC51 T51 VSSA cparasitic c=2f
XC52 T52 VSSA cparasitic c=2f
XC53 T53 VSSA cparasitic c=2f
XC54 T54 VSSA cparasitic c=2f
XC55 T55 VSSA cparasitic c=2f
XC56 T56 VSSA cparasitic c=2f
XC57 T57 VSSA cparasitic c=2f
XC58 T58 VSSA cparasitic c=2f
XC59 T59 VSSA cparasitic c=2f
XC60 T60 VSSA cparasitic c=2f
XC61 T61 VSSA cparasitic c=2f
XC62 T62 VSSA cparasitic c=2f
XC63 T63 VSSA cparasitic c=2f
XC64 T64 VSSA cparasitic c=2f
XC65 T65 VSSA cparasitic c=2f
XC66 T66 VSSA cparasitic c=2f
XC67 T67 VSSA cparasitic c=2f
XC68 T68 VSSA cparasitic c=2f
XC69 T69 VSSA cparasitic c=2f
XC70 T70 VSSA cparasitic c=2f
XC71 T71 VSSA cparasitic c=2f
XC72 T72 VSSA cparasitic c=2f
XC73 T73 VSSA cparasitic c=2f
XC74 T74 VSSA cparasitic c=2f
XC75 T75 VSSA cparasitic c=2f
XC76 T76 VSSA cparasitic c=2f
XC77 T77 VSSA cparasitic c=2f
XC78 T78 VSSA cparasitic c=2f
XC79 T79 VSSA cparasitic c=2f
XC80 T80 VSSA cparasitic c=2f
XC81 T81 VSSA cparasitic c=2f
XC82 T82 VSSA cparasitic c=2f
XC83 T83 VSSA cparasitic c=2f
XC84 T84 VSSA cparasitic c=2f
XC85 T85 VSSA cparasitic c=2f
XC86 T86 VSSA cparasitic c=2f
XC87 T87 VSSA cparasitic c=2f
XC88 T88 VSSA cparasitic c=2f
XC89 T89 VSSA cparasitic c=2f
XC90 T90 VSSA cparasitic c=2f
XC91 T91 VSSA cparasitic c=2f
XC92 T92 VSSA cparasitic c=2f
XC93 T93 VSSA cparasitic c=2f
XC94 T94 VSSA cparasitic c=2f
XC95 T95 VSSA cparasitic c=2f
XC96 T96 VSSA cparasitic c=2f
XC97 T97 VSSA cparasitic c=2f
XC98 T98 VSSA cparasitic c=2f
XC99 T99 VSSA cparasitic c=2f
XC100 T100 VSSA cparasitic c=2f
XC101 T101 VSSA cparasitic c=2f
XC102 T102 VSSA cparasitic c=2f
XC103 T103 VSSA cparasitic c=2f
XC104 T104 VSSA cparasitic c=2f
XC105 T105 VSSA cparasitic c=2f
XC106 T106 VSSA cparasitic c=2f
XC107 T107 VSSA cparasitic c=2f
XC108 T108 VSSA cparasitic c=2f
XC109 T109 VSSA cparasitic c=2f
XC110 T110 VSSA cparasitic c=2f
XC111 T111 VSSA cparasitic c=2f
XC112 T112 VSSA cparasitic c=2f
XC113 T113 VSSA cparasitic c=2f
XC114 T114 VSSA cparasitic c=2f
XC115 T115 VSSA cparasitic c=2f
XC116 T116 VSSA cparasitic c=2f
XC117 T117 VSSA cparasitic c=2f
XC118 T118 VSSA cparasitic c=2f
XC119 T119 VSSA cparasitic c=2f
XC120 T120 VSSA cparasitic c=2f
XC121 T121 VSSA cparasitic c=2f
XC122 T122 VSSA cparasitic c=2f
XC123 T123 VSSA cparasitic c=2f
XC124 T124 VSSA cparasitic c=2f
XC125 T125 VSSA cparasitic c=2f
XC126 T126 VSSA cparasitic c=2f
XC127 T127 VSSA cparasitic c=2f
XC128 T128 VSSA cparasitic c=2f
XC129 T129 VSSA cparasitic c=2f
XC130 T130 VSSA cparasitic c=2f
XC131 T131 VSSA cparasitic c=2f
XC132 T132 VSSA cparasitic c=2f
XC133 T133 VSSA cparasitic c=2f
XC134 T134 VSSA cparasitic c=2f
XC135 T135 VSSA cparasitic c=2f
XC136 T136 VSSA cparasitic c=2f
XC137 T137 VSSA cparasitic c=2f
XC138 T138 VSSA cparasitic c=2f
XC139 T139 VSSA cparasitic c=2f
XC140 T140 VSSA cparasitic c=2f
XC141 T141 VSSA cparasitic c=2f
XC142 T142 VSSA cparasitic c=2f
XC143 T143 VSSA cparasitic c=2f
XC144 T144 VSSA cparasitic c=2f
XC145 T145 VSSA cparasitic c=2f
XC146 T146 VSSA cparasitic c=2f
XC147 T147 VSSA cparasitic c=2f
XC148 T148 VSSA cparasitic c=2f
XC149 T149 VSSA cparasitic c=2f
XC150 T150 VSSA cparasitic c=2f
XC151 T151 VSSA cparasitic c=2f
XC152 T152 VSSA cparasitic c=2f
XC153 T153 VSSA cparasitic c=2f
XC154 T154 VSSA cparasitic c=2f
XC155 T155 VSSA cparasitic c=2f
XC156 T156 VSSA cparasitic c=2f
XC157 T157 VSSA cparasitic c=2f
XC158 T158 VSSA cparasitic c=2f
XC159 T159 VSSA cparasitic c=2f
XC160 T160 VSSA cparasitic c=2f
XC161 T161 VSSA cparasitic c=2f
XC162 T162 VSSA cparasitic c=2f
XC163 T163 VSSA cparasitic c=2f
XC164 T164 VSSA cparasitic c=2f
XC165 T165 VSSA cparasitic c=2f
XC166 T166 VSSA cparasitic c=2f
XC167 T167 VSSA cparasitic c=2f
XC168 T168 VSSA cparasitic c=2f
XC169 T169 VSSA cparasitic c=2f
XC170 T170 VSSA cparasitic c=2f
XC171 T171 VSSA cparasitic c=2f
XC172 T172 VSSA cparasitic c=2f
XC173 T173 VSSA cparasitic c=2f
XC174 T174 VSSA cparasitic c=2f
XC175 T175 VSSA cparasitic c=2f
XC176 T176 VSSA cparasitic c=2f
XC177 T177 VSSA cparasitic c=2f
XC178 T178 VSSA cparasitic c=2f
XC179 T179 VSSA cparasitic c=2f
XC180 T180 VSSA cparasitic c=2f
XC181 T181 VSSA cparasitic c=2f
XC182 T182 VSSA cparasitic c=2f
XC183 T183 VSSA cparasitic c=2f
XC184 T184 VSSA cparasitic c=2f
XC185 T185 VSSA cparasitic c=2f
XC186 T186 VSSA cparasitic c=2f
XC187 T187 VSSA cparasitic c=2f
XC188 T188 VSSA cparasitic c=2f
XC189 T189 VSSA cparasitic c=2f
XC190 T190 VSSA cparasitic c=2f
XC191 T191 VSSA cparasitic c=2f
XC192 T192 VSSA cparasitic c=2f
XC193 T193 VSSA cparasitic c=2f
XC194 T194 VSSA cparasitic c=2f
XC195 T195 VSSA cparasitic c=2f
XC196 T196 VSSA cparasitic c=2f
XC197 T197 VSSA cparasitic c=2f
XC198 T198 VSSA cparasitic c=2f
XC199 T199 VSSA cparasitic c=2f
XC200 T200 VSSA cparasitic c=2f
XC201 T201 VSSA cparasitic c=2f
XC202 T202 VSSA cparasitic c=2f
XC203 T203 VSSA cparasitic c=2f
XC204 T204 VSSA cparasitic c=2f
XC205 T205 VSSA cparasitic c=2f
XC206 T206 VSSA cparasitic c=2f
XC207 T207 VSSA cparasitic c=2f
XC208 T208 VSSA cparasitic c=2f
XC209 T209 VSSA cparasitic c=2f
XC210 T210 VSSA cparasitic c=2f
XC211 T211 VSSA cparasitic c=2f
XC212 T212 VSSA cparasitic c=2f
XC213 T213 VSSA cparasitic c=2f
XC214 T214 VSSA cparasitic c=2f
XC215 T215 VSSA cparasitic c=2f
XC216 T216 VSSA cparasitic c=2f
XC217 T217 VSSA cparasitic c=2f
XC218 T218 VSSA cparasitic c=2f
XC219 T219 VSSA cparasitic c=2f
XC220 T220 VSSA cparasitic c=2f
XC221 T221 VSSA cparasitic c=2f
XC222 T222 VSSA cparasitic c=2f
XC223 T223 VSSA cparasitic c=2f
XC224 T224 VSSA cparasitic c=2f
XC225 T225 VSSA cparasitic c=2f
XC226 T226 VSSA cparasitic c=2f
XC227 T227 VSSA cparasitic c=2f
XC228 T228 VSSA cparasitic c=2f
XC229 T229 VSSA cparasitic c=2f
XC230 T230 VSSA cparasitic c=2f
XC231 T231 VSSA cparasitic c=2f
XC232 T232 VSSA cparasitic c=2f
XC233 T233 VSSA cparasitic c=2f
XC234 T234 VSSA cparasitic c=2f
XC235 T235 VSSA cparasitic c=2f
XC236 T236 VSSA cparasitic c=2f
XC237 T237 VSSA cparasitic c=2f
XC238 T238 VSSA cparasitic c=2f
XC239 T239 VSSA cparasitic c=2f
XC240 T240 VSSA cparasitic c=2f
XC241 T241 VSSA cparasitic c=2f
XC242 T242 VSSA cparasitic c=2f
XC243 T243 VSSA cparasitic c=2f
XC244 T244 VSSA cparasitic c=2f
XC245 T245 VSSA cparasitic c=2f
XC246 T246 VSSA cparasitic c=2f
XC247 T247 VSSA cparasitic c=2f
XC248 T248 VSSA cparasitic c=2f
XC249 T249 VSSA cparasitic c=2f
XC250 T250 VSSA cparasitic c=2f
XC251 T251 VSSA cparasitic c=2f
XC252 T252 VSSA cparasitic c=2f
XC253 T253 VSSA cparasitic c=2f
XC254 T254 VSSA cparasitic c=2f
XC255 T255 VSSA cparasitic c=2f
XC256 T256 VSSA cparasitic c=2f

.ends rstring
