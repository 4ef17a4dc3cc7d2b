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

* bias cell and buffer along the output level, written by make logic
* The curves come from follower sweeps of the netlists at every locked corner and at 3.0,
* 3.3 and 3.6 V, so that they follow any change of size. Values typed from one run set the
* nMOS pair's tail 0.14 V high where the pair starts to conduct (0.74 to 0.86 V out), and
* those codes fell back to gmin stepping.
.param vtarget={0.25 + code * 2.5 / 1024}
.nodeset v(out)={vtarget} v(xdut.ref0)={vtarget} v(xdut.ref1)={vtarget}
.include build/benches/buffer_nodeset.inc
