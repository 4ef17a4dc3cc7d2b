* Code held at the decode inputs

.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}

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

* Start the operating point from the decoded levels, because the level shifter
* latches driving the switch trees otherwise cost thousands of Newton iterations.
.func even(c) {floor(c / 8) + bit(c, 2)}
.func sel(c, i) {abs((c - 4 * floor(c / 4) >= i ? 1 : 0) - bit(c, 2))}
.nodeset v(xdut.ao0)={vdd * bit(code, 3)} v(xdut.aob0)={vdd * (1 - bit(code, 3))}
.nodeset v(xdut.ao1)={vdd * bit(code, 4)} v(xdut.aob1)={vdd * (1 - bit(code, 4))}
.nodeset v(xdut.ao2)={vdd * bit(code, 5)} v(xdut.aob2)={vdd * (1 - bit(code, 5))}
.nodeset v(xdut.ao3)={vdd * bit(code, 6)} v(xdut.aob3)={vdd * (1 - bit(code, 6))}
.nodeset v(xdut.ao4)={vdd * bit(code, 7)} v(xdut.aob4)={vdd * (1 - bit(code, 7))}
.nodeset v(xdut.ao5)={vdd * bit(code, 8)} v(xdut.aob5)={vdd * (1 - bit(code, 8))}
.nodeset v(xdut.ao6)={vdd * bit(code, 9)} v(xdut.aob6)={vdd * (1 - bit(code, 9))}
.nodeset v(xdut.ae0)={vdd * bit(even(code), 0)} v(xdut.aeb0)={vdd * (1 - bit(even(code), 0))}
.nodeset v(xdut.ae1)={vdd * bit(even(code), 1)} v(xdut.aeb1)={vdd * (1 - bit(even(code), 1))}
.nodeset v(xdut.ae2)={vdd * bit(even(code), 2)} v(xdut.aeb2)={vdd * (1 - bit(even(code), 2))}
.nodeset v(xdut.ae3)={vdd * bit(even(code), 3)} v(xdut.aeb3)={vdd * (1 - bit(even(code), 3))}
.nodeset v(xdut.ae4)={vdd * bit(even(code), 4)} v(xdut.aeb4)={vdd * (1 - bit(even(code), 4))}
.nodeset v(xdut.ae5)={vdd * bit(even(code), 5)} v(xdut.aeb5)={vdd * (1 - bit(even(code), 5))}
.nodeset v(xdut.ae6)={vdd * bit(even(code), 6)} v(xdut.aeb6)={vdd * (1 - bit(even(code), 6))}
.nodeset v(xdut.ae7)={vdd * bit(even(code), 7)} v(xdut.aeb7)={vdd * (1 - bit(even(code), 7))}
.nodeset v(xdut.sh0)={vdd * bit(code, 2)} v(xdut.shb0)={vdd * (1 - bit(code, 2))}
.nodeset v(xdut.sh1)={vdd * sel(code, 1)} v(xdut.shb1)={vdd * (1 - sel(code, 1))}
.nodeset v(xdut.sh2)={vdd * sel(code, 2)} v(xdut.shb2)={vdd * (1 - sel(code, 2))}
.nodeset v(xdut.sh3)={vdd * sel(code, 3)} v(xdut.shb3)={vdd * (1 - sel(code, 3))}
.include build/logic/dogtap_decode_nodeset.inc

* bias cell and summer near their operating points, for the same reason
.nodeset v(xdut.ibn)=0.75 v(xdut.ibp)={vdd - 0.79}
.nodeset v(xdut.xbias.pg)={vdd - 1.16} v(xdut.xbias.d)={vdd - 1.22} v(xdut.xbias.g)=0.94
.nodeset v(xdut.xbias.ng)=1.14 v(xdut.xbias.pf)={vdd - 1.16} v(xdut.xbias.nf)=1.14
.nodeset v(xdut.xbias.su)=0.03 v(xdut.xbias.sub)={vdd} v(xdut.xbias.byn)=0 v(xdut.xbias.byp)={vdd}
.nodeset v(xdut.xbias.pu1)={vdd - 0.25} v(xdut.xbias.pu2)={vdd - 0.56} v(xdut.xbias.pu3)={vdd - 0.95}
.nodeset v(xdut.xbuf.xsummer.ap)={vdd - 1.87} v(xdut.xbuf.xsummer.an)=1.70
.nodeset v(xdut.xbuf.xsummer.cp)={vdd - 1.24} v(xdut.xbuf.xsummer.cn)=1.22 v(xdut.xbuf.xsummer.bf)=0.89
.nodeset v(xdut.xbuf.xsummer.rp)={vdd - 0.76} v(xdut.xbuf.xsummer.rn)=0.74

* buffer nodes that follow the output level, through their values at 0.3, 1.5 and 2.7 V
.param vtarget={0.25 + code * 2.5 / 1024}
.func pwl3(v, low, middle, high) {v < 1.5 ? middle + (middle - low) * (v - 1.5) / 1.2 : middle + (high - middle) * (v - 1.5) / 1.2}
.nodeset v(out)={vtarget} v(xdut.ref0)={vtarget} v(xdut.ref1)={vtarget}
.nodeset v(xdut.xbuf.gp)={vdd - pwl3(vtarget, 0.7536, 0.8210, 0.8605)}
.nodeset v(xdut.xbuf.zp)={vdd - pwl3(vtarget, 0.7536, 0.8210, 0.8605)}
.nodeset v(xdut.xbuf.gn)={pwl3(vtarget, 0.7443, 0.6958, 0.6035)}
.nodeset v(xdut.xbuf.zn)={pwl3(vtarget, 0.7443, 0.6958, 0.6035)}
.nodeset v(xdut.xbuf.xsummer.ml)={vdd - pwl3(vtarget, 0.8720, 0.9702, 1.0464)}
.nodeset v(xdut.xbuf.xsummer.nl)={pwl3(vtarget, 0.6834, 0.6761, 0.5971)}
.nodeset v(xdut.xbuf.ftl)={vdd - pwl3(vtarget, 0.3609, 0.3606, 0.3164)}
.nodeset v(xdut.xbuf.ftr)={vdd - pwl3(vtarget, 0.3602, 0.3598, 0.3154)}
.nodeset v(xdut.xbuf.fbl)={pwl3(vtarget, 0.3727, 0.3717, 0.3204)}
.nodeset v(xdut.xbuf.fbr)={pwl3(vtarget, 0.3736, 0.3720, 0.3206)}
.nodeset v(xdut.xbuf.xstage0.input)={vtarget}
.nodeset v(xdut.xbuf.xstage0.tn)={pwl3(vtarget, 0.0000, 0.4598, 1.4309)}
.nodeset v(xdut.xbuf.xstage0.tp)={vdd - pwl3(vtarget, 1.9852, 0.7873, 0.0018)}
.nodeset v(xdut.xbuf.xstage0.sn1)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage0.sn2)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage0.sp1)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage0.sp2)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage1.input)={vtarget}
.nodeset v(xdut.xbuf.xstage1.tn)={pwl3(vtarget, 0.0000, 0.4598, 1.4309)}
.nodeset v(xdut.xbuf.xstage1.tp)={vdd - pwl3(vtarget, 1.9852, 0.7873, 0.0018)}
.nodeset v(xdut.xbuf.xstage1.sn1)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage1.sn2)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage1.sp1)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage1.sp2)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage2.input)={vtarget}
.nodeset v(xdut.xbuf.xstage2.tn)={pwl3(vtarget, 0.0000, 0.4598, 1.4309)}
.nodeset v(xdut.xbuf.xstage2.tp)={vdd - pwl3(vtarget, 1.9852, 0.7873, 0.0018)}
.nodeset v(xdut.xbuf.xstage2.sn1)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage2.sn2)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage2.sp1)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage2.sp2)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage3.input)={vtarget}
.nodeset v(xdut.xbuf.xstage3.tn)={pwl3(vtarget, 0.0000, 0.4598, 1.4309)}
.nodeset v(xdut.xbuf.xstage3.tp)={vdd - pwl3(vtarget, 1.9852, 0.7873, 0.0018)}
.nodeset v(xdut.xbuf.xstage3.sn1)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage3.sn2)={pwl3(vtarget, 0.0000, 0.6046, 1.5834)}
.nodeset v(xdut.xbuf.xstage3.sp1)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
.nodeset v(xdut.xbuf.xstage3.sp2)={vdd - pwl3(vtarget, 2.1887, 0.9858, 0.0072)}
