* Nodesets of dogtap_core from the code

.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}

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

* power-on reset released, and the reset cut of every shifter on
* The divider nodes are left free. A nodeset on TAP sent the operating point at ss_cold
* into thousands of iterations, while without one it converges directly.
.nodeset v(xdut.porb)={vdd} v(xdut.xpor.por)=0 v(xdut.xpor.detb)={vdd} v(xdut.xpor.det)=0.03
.nodeset v(xdut.xlso0.nr)=0 v(xdut.xlso1.nr)=0 v(xdut.xlso2.nr)=0 v(xdut.xlso3.nr)=0 v(xdut.xlso4.nr)=0
.nodeset v(xdut.xlso5.nr)=0 v(xdut.xlso6.nr)=0 v(xdut.xlse0.nr)=0 v(xdut.xlse1.nr)=0 v(xdut.xlse2.nr)=0
.nodeset v(xdut.xlse3.nr)=0 v(xdut.xlse4.nr)=0 v(xdut.xlse5.nr)=0 v(xdut.xlse6.nr)=0 v(xdut.xlse7.nr)=0
.nodeset v(xdut.xlss0.nr)=0 v(xdut.xlss1.nr)=0 v(xdut.xlss2.nr)=0 v(xdut.xlss3.nr)=0

* latch nodes inside the level shifters: without them the operating point under
* mismatch at ss_cold misses direct convergence and falls back to gmin stepping
.nodeset v(xdut.xlso0.inb)={vddd * (1 - bit(code, 3))} v(xdut.xlso0.q)={vdd * bit(code, 3)} v(xdut.xlso0.qb)={vdd * (1 - bit(code, 3))}
.nodeset v(xdut.xlso1.inb)={vddd * (1 - bit(code, 4))} v(xdut.xlso1.q)={vdd * bit(code, 4)} v(xdut.xlso1.qb)={vdd * (1 - bit(code, 4))}
.nodeset v(xdut.xlso2.inb)={vddd * (1 - bit(code, 5))} v(xdut.xlso2.q)={vdd * bit(code, 5)} v(xdut.xlso2.qb)={vdd * (1 - bit(code, 5))}
.nodeset v(xdut.xlso3.inb)={vddd * (1 - bit(code, 6))} v(xdut.xlso3.q)={vdd * bit(code, 6)} v(xdut.xlso3.qb)={vdd * (1 - bit(code, 6))}
.nodeset v(xdut.xlso4.inb)={vddd * (1 - bit(code, 7))} v(xdut.xlso4.q)={vdd * bit(code, 7)} v(xdut.xlso4.qb)={vdd * (1 - bit(code, 7))}
.nodeset v(xdut.xlso5.inb)={vddd * (1 - bit(code, 8))} v(xdut.xlso5.q)={vdd * bit(code, 8)} v(xdut.xlso5.qb)={vdd * (1 - bit(code, 8))}
.nodeset v(xdut.xlso6.inb)={vddd * (1 - bit(code, 9))} v(xdut.xlso6.q)={vdd * bit(code, 9)} v(xdut.xlso6.qb)={vdd * (1 - bit(code, 9))}
.nodeset v(xdut.xlse0.inb)={vddd * (1 - bit(even(code), 0))} v(xdut.xlse0.q)={vdd * bit(even(code), 0)} v(xdut.xlse0.qb)={vdd * (1 - bit(even(code), 0))}
.nodeset v(xdut.xlse1.inb)={vddd * (1 - bit(even(code), 1))} v(xdut.xlse1.q)={vdd * bit(even(code), 1)} v(xdut.xlse1.qb)={vdd * (1 - bit(even(code), 1))}
.nodeset v(xdut.xlse2.inb)={vddd * (1 - bit(even(code), 2))} v(xdut.xlse2.q)={vdd * bit(even(code), 2)} v(xdut.xlse2.qb)={vdd * (1 - bit(even(code), 2))}
.nodeset v(xdut.xlse3.inb)={vddd * (1 - bit(even(code), 3))} v(xdut.xlse3.q)={vdd * bit(even(code), 3)} v(xdut.xlse3.qb)={vdd * (1 - bit(even(code), 3))}
.nodeset v(xdut.xlse4.inb)={vddd * (1 - bit(even(code), 4))} v(xdut.xlse4.q)={vdd * bit(even(code), 4)} v(xdut.xlse4.qb)={vdd * (1 - bit(even(code), 4))}
.nodeset v(xdut.xlse5.inb)={vddd * (1 - bit(even(code), 5))} v(xdut.xlse5.q)={vdd * bit(even(code), 5)} v(xdut.xlse5.qb)={vdd * (1 - bit(even(code), 5))}
.nodeset v(xdut.xlse6.inb)={vddd * (1 - bit(even(code), 6))} v(xdut.xlse6.q)={vdd * bit(even(code), 6)} v(xdut.xlse6.qb)={vdd * (1 - bit(even(code), 6))}
.nodeset v(xdut.xlse7.inb)={vddd * (1 - bit(even(code), 7))} v(xdut.xlse7.q)={vdd * bit(even(code), 7)} v(xdut.xlse7.qb)={vdd * (1 - bit(even(code), 7))}
.nodeset v(xdut.xlss0.inb)={vddd * (1 - bit(code, 2))} v(xdut.xlss0.q)={vdd * bit(code, 2)} v(xdut.xlss0.qb)={vdd * (1 - bit(code, 2))}
.nodeset v(xdut.xlss1.inb)={vddd * (1 - sel(code, 1))} v(xdut.xlss1.q)={vdd * sel(code, 1)} v(xdut.xlss1.qb)={vdd * (1 - sel(code, 1))}
.nodeset v(xdut.xlss2.inb)={vddd * (1 - sel(code, 2))} v(xdut.xlss2.q)={vdd * sel(code, 2)} v(xdut.xlss2.qb)={vdd * (1 - sel(code, 2))}
.nodeset v(xdut.xlss3.inb)={vddd * (1 - sel(code, 3))} v(xdut.xlss3.q)={vdd * sel(code, 3)} v(xdut.xlss3.qb)={vdd * (1 - sel(code, 3))}
.include build/logic/dogtap_decode_nodeset.inc

* bias cell and buffer near their operating points, for the same reason
* The values come from converged operating points at tt and at ss_cold. slow is 1
* at 3.0 V and 0 from 3.3 V up, where the typical values served at ff_hot too.
.param slow={max(0, min(1, (3.3 - vdd) / 0.3))}
.nodeset v(xdut.ibn)={0.7500 + slow * 0.0869}
.nodeset v(xdut.ibp)={vdd - (0.7924 + slow * 0.1087)}
.nodeset v(xdut.xbias.pg)={vdd - (1.1564 + slow * 0.0671)}
.nodeset v(xdut.xbias.d)={vdd - (1.2203 - slow * 0.4567)}
.nodeset v(xdut.xbias.g)={0.9383 + slow * 0.0756}
.nodeset v(xdut.xbias.ng)={1.1406 + slow * 0.0580}
.nodeset v(xdut.xbias.pf)={vdd - (1.1564 + slow * 0.0671)}
.nodeset v(xdut.xbias.nf)={1.1406 + slow * 0.0580}
.nodeset v(xdut.xbias.su)={0.0267 - slow * 0.0080}
.nodeset v(xdut.xbias.sub)={vdd}
.nodeset v(xdut.xbias.byn)={0.0}
.nodeset v(xdut.xbias.byp)={vdd}
.nodeset v(xdut.xbias.pu1)={vdd - (0.2546 - slow * 0.0424)}
.nodeset v(xdut.xbias.pu2)={vdd - (0.5571 - slow * 0.0930)}
.nodeset v(xdut.xbias.pu3)={vdd - (0.9510 - slow * 0.1587)}
.nodeset v(xdut.xbuf.xsummer.ap)={vdd - (1.8693 + slow * 0.2622)}
.nodeset v(xdut.xbuf.xsummer.an)={1.6970 + slow * 0.1688}
.nodeset v(xdut.xbuf.xsummer.cp)={vdd - (1.2384 + slow * 0.0537)}
.nodeset v(xdut.xbuf.xsummer.cn)={1.2186 + slow * 0.0493}
.nodeset v(xdut.xbuf.xsummer.bf)={0.8939 + slow * 0.0791}
.nodeset v(xdut.xbuf.xsummer.rp)={vdd - (0.7556 + slow * 0.1146)}
.nodeset v(xdut.xbuf.xsummer.rn)={0.7420 + slow * 0.0777}

* buffer nodes that follow the output level, through their values at 0.3, 1.5 and 2.7 V
.param vtarget={0.25 + code * 2.5 / 1024}
.func pwl3(v, low, middle, high) {v < 1.5 ? middle + (middle - low) * (v - 1.5) / 1.2 : middle + (high - middle) * (v - 1.5) / 1.2}
.nodeset v(out)={vtarget} v(xdut.ref0)={vtarget} v(xdut.ref1)={vtarget}
.nodeset v(xdut.xbuf.gp)={vdd - pwl3(vtarget, 0.7536 + slow * 0.1108, 0.8210 + slow * 0.1067, 0.8605 + slow * 0.1109)}
.nodeset v(xdut.xbuf.zp)={vdd - pwl3(vtarget, 0.7536 + slow * 0.1108, 0.8210 + slow * 0.1067, 0.8605 + slow * 0.1109)}
.nodeset v(xdut.xbuf.gn)={pwl3(vtarget, 0.7443 + slow * 0.0740, 0.6958 + slow * 0.0745, 0.6035 + slow * 0.0800)}
.nodeset v(xdut.xbuf.zn)={pwl3(vtarget, 0.7443 + slow * 0.0740, 0.6958 + slow * 0.0745, 0.6035 + slow * 0.0800)}
.nodeset v(xdut.xbuf.xsummer.ml)={vdd - pwl3(vtarget, 0.8720 + slow * 0.1000, 0.9702 + slow * 0.0873, 1.0464 + slow * 0.0803)}
.nodeset v(xdut.xbuf.xsummer.nl)={pwl3(vtarget, 0.6834 + slow * 0.0764, 0.6761 + slow * 0.0768, 0.5971 + slow * 0.0819)}
.nodeset v(xdut.xbuf.ftl)={vdd - pwl3(vtarget, 0.3609 - slow * 0.0443, 0.3606 - slow * 0.0446, 0.3164 - slow * 0.0412)}
.nodeset v(xdut.xbuf.ftr)={vdd - pwl3(vtarget, 0.3602 - slow * 0.0436, 0.3598 - slow * 0.0438, 0.3154 - slow * 0.0402)}
.nodeset v(xdut.xbuf.fbl)={pwl3(vtarget, 0.3727 - slow * 0.0249, 0.3717 - slow * 0.0251, 0.3204 - slow * 0.0208)}
.nodeset v(xdut.xbuf.fbr)={pwl3(vtarget, 0.3736 - slow * 0.0258, 0.3720 - slow * 0.0254, 0.3206 - slow * 0.0210)}
.nodeset v(xdut.xbuf.xstage0.input)={vtarget}
.nodeset v(xdut.xbuf.xstage0.tn)={pwl3(vtarget, 0.0000, 0.4598 - slow * 0.0787, 1.4309 - slow * 0.0843)}
.nodeset v(xdut.xbuf.xstage0.tp)={vdd - pwl3(vtarget, 1.9852 - slow * 0.4211, 0.7873 - slow * 0.4199, 0.0018 - slow * 0.0018)}
.nodeset v(xdut.xbuf.xstage0.sn1)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage0.sn2)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage0.sp1)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage0.sp2)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage1.input)={vtarget}
.nodeset v(xdut.xbuf.xstage1.tn)={pwl3(vtarget, 0.0000, 0.4598 - slow * 0.0787, 1.4309 - slow * 0.0843)}
.nodeset v(xdut.xbuf.xstage1.tp)={vdd - pwl3(vtarget, 1.9852 - slow * 0.4211, 0.7873 - slow * 0.4199, 0.0018 - slow * 0.0018)}
.nodeset v(xdut.xbuf.xstage1.sn1)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage1.sn2)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage1.sp1)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage1.sp2)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage2.input)={vtarget}
.nodeset v(xdut.xbuf.xstage2.tn)={pwl3(vtarget, 0.0000, 0.4598 - slow * 0.0787, 1.4309 - slow * 0.0843)}
.nodeset v(xdut.xbuf.xstage2.tp)={vdd - pwl3(vtarget, 1.9852 - slow * 0.4211, 0.7873 - slow * 0.4199, 0.0018 - slow * 0.0018)}
.nodeset v(xdut.xbuf.xstage2.sn1)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage2.sn2)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage2.sp1)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage2.sp2)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage3.input)={vtarget}
.nodeset v(xdut.xbuf.xstage3.tn)={pwl3(vtarget, 0.0000, 0.4598 - slow * 0.0787, 1.4309 - slow * 0.0843)}
.nodeset v(xdut.xbuf.xstage3.tp)={vdd - pwl3(vtarget, 1.9852 - slow * 0.4211, 0.7873 - slow * 0.4199, 0.0018 - slow * 0.0018)}
.nodeset v(xdut.xbuf.xstage3.sn1)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage3.sn2)={pwl3(vtarget, 0.0000, 0.6046 - slow * 0.0701, 1.5834 - slow * 0.0734)}
.nodeset v(xdut.xbuf.xstage3.sp1)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
.nodeset v(xdut.xbuf.xstage3.sp2)={vdd - pwl3(vtarget, 2.1887 - slow * 0.4062, 0.9858 - slow * 0.4065, 0.0072 - slow * 0.0072)}
