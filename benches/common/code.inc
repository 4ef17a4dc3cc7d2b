* Code held at the decode inputs

* bits through kit inverters, the sources set the complement
* The sources follow codeat() of the index source VINDEX, which a deck can sweep.
VINDEX index 0 0
BB0 nb0 0 V={vddd} * (1 - (floor(codeat(v(index)) / 1) - 2 * floor(codeat(v(index)) / 2)))
BB1 nb1 0 V={vddd} * (1 - (floor(codeat(v(index)) / 2) - 2 * floor(codeat(v(index)) / 4)))
BB2 nb2 0 V={vddd} * (1 - (floor(codeat(v(index)) / 4) - 2 * floor(codeat(v(index)) / 8)))
BB3 nb3 0 V={vddd} * (1 - (floor(codeat(v(index)) / 8) - 2 * floor(codeat(v(index)) / 16)))
BB4 nb4 0 V={vddd} * (1 - (floor(codeat(v(index)) / 16) - 2 * floor(codeat(v(index)) / 32)))
BB5 nb5 0 V={vddd} * (1 - (floor(codeat(v(index)) / 32) - 2 * floor(codeat(v(index)) / 64)))
BB6 nb6 0 V={vddd} * (1 - (floor(codeat(v(index)) / 64) - 2 * floor(codeat(v(index)) / 128)))
BB7 nb7 0 V={vddd} * (1 - (floor(codeat(v(index)) / 128) - 2 * floor(codeat(v(index)) / 256)))
BB8 nb8 0 V={vddd} * (1 - (floor(codeat(v(index)) / 256) - 2 * floor(codeat(v(index)) / 512)))
BB9 nb9 0 V={vddd} * (1 - (floor(codeat(v(index)) / 512) - 2 * floor(codeat(v(index)) / 1024)))
XI0 d0 nb0 vddd 0 sg13g2_inv_1
XI1 d1 nb1 vddd 0 sg13g2_inv_1
XI2 d2 nb2 vddd 0 sg13g2_inv_1
XI3 d3 nb3 vddd 0 sg13g2_inv_1
XI4 d4 nb4 vddd 0 sg13g2_inv_1
XI5 d5 nb5 vddd 0 sg13g2_inv_1
XI6 d6 nb6 vddd 0 sg13g2_inv_1
XI7 d7 nb7 vddd 0 sg13g2_inv_1
XI8 d8 nb8 vddd 0 sg13g2_inv_1
XI9 d9 nb9 vddd 0 sg13g2_inv_1

.include benches/common/core_nodeset.inc
.include build/benches/core_tree_nodeset.inc
