* Register inputs for up to seven codes

* DIN holds c1 from the start and changes to c(k+1) at t0 + k * slot. The clock
* rises 100 ns after t0 and after every change, and LOAD is held high.
.func level(c, k) {vddd * (1 - (floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))))}
.param tclk={t0 + 100n}

* nodesets of the register and of the core at reset, written by make logic
.param code=0
.include build/benches/dogtap_nodeset.inc
.include build/logic/dogtap_register_nodeset.inc
.include build/benches/dogtap_tree_nodeset.inc

* reset, load and clock through kit inverters
* Each ramp, data edges too, is given in four straight pieces, so ngspice places a breakpoint
* every quarter of the edge and starts each piece with a tenth of its length. With only the
* two corners of the ramp, the step grew to 0.5 ns inside the reset edge, its Newton
* iteration diverged, and the kit's models never recovered from the diverged iterate.
VRSTN nrst 0 PWL(0 {vddd} 200n {vddd} 200.5n {0.75 * vddd} 201n {0.5 * vddd} 201.5n {0.25 * vddd} 202n 0)
VLOADN nload 0 0
VCLKN nclk 0 PWL(0 {vddd} 0.25n {0.75 * vddd} 0.5n {0.5 * vddd} 0.75n {0.25 * vddd} 1n 0
+ 21n 0 21.25n {0.25 * vddd} 21.5n {0.5 * vddd} 21.75n {0.75 * vddd} 22n {vddd} {slot} {vddd}) r=0 td={tclk}
XIRST rst_n nrst vddd 0 sg13g2_inv_1
XILOAD load_en nload vddd 0 sg13g2_inv_1
XICLK clk nclk vddd 0 sg13g2_inv_1

* data bits through kit inverters
VDIN0 nin0 0 PWL(0 {level(c1, 0)}
+ {t0 + 1 * slot - 1n} {level(c1, 0)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 0) + 0.25 * level(c2, 0)} {t0 + 1 * slot} {0.5 * level(c1, 0) + 0.5 * level(c2, 0)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 0) + 0.75 * level(c2, 0)} {t0 + 1 * slot + 1n} {level(c2, 0)}
+ {t0 + 2 * slot - 1n} {level(c2, 0)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 0) + 0.25 * level(c3, 0)} {t0 + 2 * slot} {0.5 * level(c2, 0) + 0.5 * level(c3, 0)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 0) + 0.75 * level(c3, 0)} {t0 + 2 * slot + 1n} {level(c3, 0)}
+ {t0 + 3 * slot - 1n} {level(c3, 0)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 0) + 0.25 * level(c4, 0)} {t0 + 3 * slot} {0.5 * level(c3, 0) + 0.5 * level(c4, 0)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 0) + 0.75 * level(c4, 0)} {t0 + 3 * slot + 1n} {level(c4, 0)}
+ {t0 + 4 * slot - 1n} {level(c4, 0)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 0) + 0.25 * level(c5, 0)} {t0 + 4 * slot} {0.5 * level(c4, 0) + 0.5 * level(c5, 0)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 0) + 0.75 * level(c5, 0)} {t0 + 4 * slot + 1n} {level(c5, 0)}
+ {t0 + 5 * slot - 1n} {level(c5, 0)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 0) + 0.25 * level(c6, 0)} {t0 + 5 * slot} {0.5 * level(c5, 0) + 0.5 * level(c6, 0)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 0) + 0.75 * level(c6, 0)} {t0 + 5 * slot + 1n} {level(c6, 0)}
+ {t0 + 6 * slot - 1n} {level(c6, 0)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 0) + 0.25 * level(c7, 0)} {t0 + 6 * slot} {0.5 * level(c6, 0) + 0.5 * level(c7, 0)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 0) + 0.75 * level(c7, 0)} {t0 + 6 * slot + 1n} {level(c7, 0)})
VDIN1 nin1 0 PWL(0 {level(c1, 1)}
+ {t0 + 1 * slot - 1n} {level(c1, 1)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 1) + 0.25 * level(c2, 1)} {t0 + 1 * slot} {0.5 * level(c1, 1) + 0.5 * level(c2, 1)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 1) + 0.75 * level(c2, 1)} {t0 + 1 * slot + 1n} {level(c2, 1)}
+ {t0 + 2 * slot - 1n} {level(c2, 1)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 1) + 0.25 * level(c3, 1)} {t0 + 2 * slot} {0.5 * level(c2, 1) + 0.5 * level(c3, 1)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 1) + 0.75 * level(c3, 1)} {t0 + 2 * slot + 1n} {level(c3, 1)}
+ {t0 + 3 * slot - 1n} {level(c3, 1)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 1) + 0.25 * level(c4, 1)} {t0 + 3 * slot} {0.5 * level(c3, 1) + 0.5 * level(c4, 1)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 1) + 0.75 * level(c4, 1)} {t0 + 3 * slot + 1n} {level(c4, 1)}
+ {t0 + 4 * slot - 1n} {level(c4, 1)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 1) + 0.25 * level(c5, 1)} {t0 + 4 * slot} {0.5 * level(c4, 1) + 0.5 * level(c5, 1)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 1) + 0.75 * level(c5, 1)} {t0 + 4 * slot + 1n} {level(c5, 1)}
+ {t0 + 5 * slot - 1n} {level(c5, 1)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 1) + 0.25 * level(c6, 1)} {t0 + 5 * slot} {0.5 * level(c5, 1) + 0.5 * level(c6, 1)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 1) + 0.75 * level(c6, 1)} {t0 + 5 * slot + 1n} {level(c6, 1)}
+ {t0 + 6 * slot - 1n} {level(c6, 1)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 1) + 0.25 * level(c7, 1)} {t0 + 6 * slot} {0.5 * level(c6, 1) + 0.5 * level(c7, 1)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 1) + 0.75 * level(c7, 1)} {t0 + 6 * slot + 1n} {level(c7, 1)})
VDIN2 nin2 0 PWL(0 {level(c1, 2)}
+ {t0 + 1 * slot - 1n} {level(c1, 2)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 2) + 0.25 * level(c2, 2)} {t0 + 1 * slot} {0.5 * level(c1, 2) + 0.5 * level(c2, 2)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 2) + 0.75 * level(c2, 2)} {t0 + 1 * slot + 1n} {level(c2, 2)}
+ {t0 + 2 * slot - 1n} {level(c2, 2)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 2) + 0.25 * level(c3, 2)} {t0 + 2 * slot} {0.5 * level(c2, 2) + 0.5 * level(c3, 2)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 2) + 0.75 * level(c3, 2)} {t0 + 2 * slot + 1n} {level(c3, 2)}
+ {t0 + 3 * slot - 1n} {level(c3, 2)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 2) + 0.25 * level(c4, 2)} {t0 + 3 * slot} {0.5 * level(c3, 2) + 0.5 * level(c4, 2)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 2) + 0.75 * level(c4, 2)} {t0 + 3 * slot + 1n} {level(c4, 2)}
+ {t0 + 4 * slot - 1n} {level(c4, 2)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 2) + 0.25 * level(c5, 2)} {t0 + 4 * slot} {0.5 * level(c4, 2) + 0.5 * level(c5, 2)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 2) + 0.75 * level(c5, 2)} {t0 + 4 * slot + 1n} {level(c5, 2)}
+ {t0 + 5 * slot - 1n} {level(c5, 2)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 2) + 0.25 * level(c6, 2)} {t0 + 5 * slot} {0.5 * level(c5, 2) + 0.5 * level(c6, 2)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 2) + 0.75 * level(c6, 2)} {t0 + 5 * slot + 1n} {level(c6, 2)}
+ {t0 + 6 * slot - 1n} {level(c6, 2)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 2) + 0.25 * level(c7, 2)} {t0 + 6 * slot} {0.5 * level(c6, 2) + 0.5 * level(c7, 2)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 2) + 0.75 * level(c7, 2)} {t0 + 6 * slot + 1n} {level(c7, 2)})
VDIN3 nin3 0 PWL(0 {level(c1, 3)}
+ {t0 + 1 * slot - 1n} {level(c1, 3)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 3) + 0.25 * level(c2, 3)} {t0 + 1 * slot} {0.5 * level(c1, 3) + 0.5 * level(c2, 3)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 3) + 0.75 * level(c2, 3)} {t0 + 1 * slot + 1n} {level(c2, 3)}
+ {t0 + 2 * slot - 1n} {level(c2, 3)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 3) + 0.25 * level(c3, 3)} {t0 + 2 * slot} {0.5 * level(c2, 3) + 0.5 * level(c3, 3)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 3) + 0.75 * level(c3, 3)} {t0 + 2 * slot + 1n} {level(c3, 3)}
+ {t0 + 3 * slot - 1n} {level(c3, 3)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 3) + 0.25 * level(c4, 3)} {t0 + 3 * slot} {0.5 * level(c3, 3) + 0.5 * level(c4, 3)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 3) + 0.75 * level(c4, 3)} {t0 + 3 * slot + 1n} {level(c4, 3)}
+ {t0 + 4 * slot - 1n} {level(c4, 3)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 3) + 0.25 * level(c5, 3)} {t0 + 4 * slot} {0.5 * level(c4, 3) + 0.5 * level(c5, 3)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 3) + 0.75 * level(c5, 3)} {t0 + 4 * slot + 1n} {level(c5, 3)}
+ {t0 + 5 * slot - 1n} {level(c5, 3)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 3) + 0.25 * level(c6, 3)} {t0 + 5 * slot} {0.5 * level(c5, 3) + 0.5 * level(c6, 3)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 3) + 0.75 * level(c6, 3)} {t0 + 5 * slot + 1n} {level(c6, 3)}
+ {t0 + 6 * slot - 1n} {level(c6, 3)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 3) + 0.25 * level(c7, 3)} {t0 + 6 * slot} {0.5 * level(c6, 3) + 0.5 * level(c7, 3)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 3) + 0.75 * level(c7, 3)} {t0 + 6 * slot + 1n} {level(c7, 3)})
VDIN4 nin4 0 PWL(0 {level(c1, 4)}
+ {t0 + 1 * slot - 1n} {level(c1, 4)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 4) + 0.25 * level(c2, 4)} {t0 + 1 * slot} {0.5 * level(c1, 4) + 0.5 * level(c2, 4)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 4) + 0.75 * level(c2, 4)} {t0 + 1 * slot + 1n} {level(c2, 4)}
+ {t0 + 2 * slot - 1n} {level(c2, 4)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 4) + 0.25 * level(c3, 4)} {t0 + 2 * slot} {0.5 * level(c2, 4) + 0.5 * level(c3, 4)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 4) + 0.75 * level(c3, 4)} {t0 + 2 * slot + 1n} {level(c3, 4)}
+ {t0 + 3 * slot - 1n} {level(c3, 4)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 4) + 0.25 * level(c4, 4)} {t0 + 3 * slot} {0.5 * level(c3, 4) + 0.5 * level(c4, 4)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 4) + 0.75 * level(c4, 4)} {t0 + 3 * slot + 1n} {level(c4, 4)}
+ {t0 + 4 * slot - 1n} {level(c4, 4)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 4) + 0.25 * level(c5, 4)} {t0 + 4 * slot} {0.5 * level(c4, 4) + 0.5 * level(c5, 4)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 4) + 0.75 * level(c5, 4)} {t0 + 4 * slot + 1n} {level(c5, 4)}
+ {t0 + 5 * slot - 1n} {level(c5, 4)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 4) + 0.25 * level(c6, 4)} {t0 + 5 * slot} {0.5 * level(c5, 4) + 0.5 * level(c6, 4)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 4) + 0.75 * level(c6, 4)} {t0 + 5 * slot + 1n} {level(c6, 4)}
+ {t0 + 6 * slot - 1n} {level(c6, 4)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 4) + 0.25 * level(c7, 4)} {t0 + 6 * slot} {0.5 * level(c6, 4) + 0.5 * level(c7, 4)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 4) + 0.75 * level(c7, 4)} {t0 + 6 * slot + 1n} {level(c7, 4)})
VDIN5 nin5 0 PWL(0 {level(c1, 5)}
+ {t0 + 1 * slot - 1n} {level(c1, 5)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 5) + 0.25 * level(c2, 5)} {t0 + 1 * slot} {0.5 * level(c1, 5) + 0.5 * level(c2, 5)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 5) + 0.75 * level(c2, 5)} {t0 + 1 * slot + 1n} {level(c2, 5)}
+ {t0 + 2 * slot - 1n} {level(c2, 5)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 5) + 0.25 * level(c3, 5)} {t0 + 2 * slot} {0.5 * level(c2, 5) + 0.5 * level(c3, 5)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 5) + 0.75 * level(c3, 5)} {t0 + 2 * slot + 1n} {level(c3, 5)}
+ {t0 + 3 * slot - 1n} {level(c3, 5)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 5) + 0.25 * level(c4, 5)} {t0 + 3 * slot} {0.5 * level(c3, 5) + 0.5 * level(c4, 5)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 5) + 0.75 * level(c4, 5)} {t0 + 3 * slot + 1n} {level(c4, 5)}
+ {t0 + 4 * slot - 1n} {level(c4, 5)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 5) + 0.25 * level(c5, 5)} {t0 + 4 * slot} {0.5 * level(c4, 5) + 0.5 * level(c5, 5)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 5) + 0.75 * level(c5, 5)} {t0 + 4 * slot + 1n} {level(c5, 5)}
+ {t0 + 5 * slot - 1n} {level(c5, 5)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 5) + 0.25 * level(c6, 5)} {t0 + 5 * slot} {0.5 * level(c5, 5) + 0.5 * level(c6, 5)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 5) + 0.75 * level(c6, 5)} {t0 + 5 * slot + 1n} {level(c6, 5)}
+ {t0 + 6 * slot - 1n} {level(c6, 5)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 5) + 0.25 * level(c7, 5)} {t0 + 6 * slot} {0.5 * level(c6, 5) + 0.5 * level(c7, 5)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 5) + 0.75 * level(c7, 5)} {t0 + 6 * slot + 1n} {level(c7, 5)})
VDIN6 nin6 0 PWL(0 {level(c1, 6)}
+ {t0 + 1 * slot - 1n} {level(c1, 6)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 6) + 0.25 * level(c2, 6)} {t0 + 1 * slot} {0.5 * level(c1, 6) + 0.5 * level(c2, 6)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 6) + 0.75 * level(c2, 6)} {t0 + 1 * slot + 1n} {level(c2, 6)}
+ {t0 + 2 * slot - 1n} {level(c2, 6)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 6) + 0.25 * level(c3, 6)} {t0 + 2 * slot} {0.5 * level(c2, 6) + 0.5 * level(c3, 6)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 6) + 0.75 * level(c3, 6)} {t0 + 2 * slot + 1n} {level(c3, 6)}
+ {t0 + 3 * slot - 1n} {level(c3, 6)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 6) + 0.25 * level(c4, 6)} {t0 + 3 * slot} {0.5 * level(c3, 6) + 0.5 * level(c4, 6)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 6) + 0.75 * level(c4, 6)} {t0 + 3 * slot + 1n} {level(c4, 6)}
+ {t0 + 4 * slot - 1n} {level(c4, 6)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 6) + 0.25 * level(c5, 6)} {t0 + 4 * slot} {0.5 * level(c4, 6) + 0.5 * level(c5, 6)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 6) + 0.75 * level(c5, 6)} {t0 + 4 * slot + 1n} {level(c5, 6)}
+ {t0 + 5 * slot - 1n} {level(c5, 6)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 6) + 0.25 * level(c6, 6)} {t0 + 5 * slot} {0.5 * level(c5, 6) + 0.5 * level(c6, 6)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 6) + 0.75 * level(c6, 6)} {t0 + 5 * slot + 1n} {level(c6, 6)}
+ {t0 + 6 * slot - 1n} {level(c6, 6)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 6) + 0.25 * level(c7, 6)} {t0 + 6 * slot} {0.5 * level(c6, 6) + 0.5 * level(c7, 6)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 6) + 0.75 * level(c7, 6)} {t0 + 6 * slot + 1n} {level(c7, 6)})
VDIN7 nin7 0 PWL(0 {level(c1, 7)}
+ {t0 + 1 * slot - 1n} {level(c1, 7)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 7) + 0.25 * level(c2, 7)} {t0 + 1 * slot} {0.5 * level(c1, 7) + 0.5 * level(c2, 7)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 7) + 0.75 * level(c2, 7)} {t0 + 1 * slot + 1n} {level(c2, 7)}
+ {t0 + 2 * slot - 1n} {level(c2, 7)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 7) + 0.25 * level(c3, 7)} {t0 + 2 * slot} {0.5 * level(c2, 7) + 0.5 * level(c3, 7)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 7) + 0.75 * level(c3, 7)} {t0 + 2 * slot + 1n} {level(c3, 7)}
+ {t0 + 3 * slot - 1n} {level(c3, 7)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 7) + 0.25 * level(c4, 7)} {t0 + 3 * slot} {0.5 * level(c3, 7) + 0.5 * level(c4, 7)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 7) + 0.75 * level(c4, 7)} {t0 + 3 * slot + 1n} {level(c4, 7)}
+ {t0 + 4 * slot - 1n} {level(c4, 7)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 7) + 0.25 * level(c5, 7)} {t0 + 4 * slot} {0.5 * level(c4, 7) + 0.5 * level(c5, 7)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 7) + 0.75 * level(c5, 7)} {t0 + 4 * slot + 1n} {level(c5, 7)}
+ {t0 + 5 * slot - 1n} {level(c5, 7)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 7) + 0.25 * level(c6, 7)} {t0 + 5 * slot} {0.5 * level(c5, 7) + 0.5 * level(c6, 7)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 7) + 0.75 * level(c6, 7)} {t0 + 5 * slot + 1n} {level(c6, 7)}
+ {t0 + 6 * slot - 1n} {level(c6, 7)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 7) + 0.25 * level(c7, 7)} {t0 + 6 * slot} {0.5 * level(c6, 7) + 0.5 * level(c7, 7)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 7) + 0.75 * level(c7, 7)} {t0 + 6 * slot + 1n} {level(c7, 7)})
VDIN8 nin8 0 PWL(0 {level(c1, 8)}
+ {t0 + 1 * slot - 1n} {level(c1, 8)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 8) + 0.25 * level(c2, 8)} {t0 + 1 * slot} {0.5 * level(c1, 8) + 0.5 * level(c2, 8)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 8) + 0.75 * level(c2, 8)} {t0 + 1 * slot + 1n} {level(c2, 8)}
+ {t0 + 2 * slot - 1n} {level(c2, 8)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 8) + 0.25 * level(c3, 8)} {t0 + 2 * slot} {0.5 * level(c2, 8) + 0.5 * level(c3, 8)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 8) + 0.75 * level(c3, 8)} {t0 + 2 * slot + 1n} {level(c3, 8)}
+ {t0 + 3 * slot - 1n} {level(c3, 8)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 8) + 0.25 * level(c4, 8)} {t0 + 3 * slot} {0.5 * level(c3, 8) + 0.5 * level(c4, 8)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 8) + 0.75 * level(c4, 8)} {t0 + 3 * slot + 1n} {level(c4, 8)}
+ {t0 + 4 * slot - 1n} {level(c4, 8)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 8) + 0.25 * level(c5, 8)} {t0 + 4 * slot} {0.5 * level(c4, 8) + 0.5 * level(c5, 8)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 8) + 0.75 * level(c5, 8)} {t0 + 4 * slot + 1n} {level(c5, 8)}
+ {t0 + 5 * slot - 1n} {level(c5, 8)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 8) + 0.25 * level(c6, 8)} {t0 + 5 * slot} {0.5 * level(c5, 8) + 0.5 * level(c6, 8)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 8) + 0.75 * level(c6, 8)} {t0 + 5 * slot + 1n} {level(c6, 8)}
+ {t0 + 6 * slot - 1n} {level(c6, 8)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 8) + 0.25 * level(c7, 8)} {t0 + 6 * slot} {0.5 * level(c6, 8) + 0.5 * level(c7, 8)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 8) + 0.75 * level(c7, 8)} {t0 + 6 * slot + 1n} {level(c7, 8)})
VDIN9 nin9 0 PWL(0 {level(c1, 9)}
+ {t0 + 1 * slot - 1n} {level(c1, 9)} {t0 + 1 * slot - 0.5n} {0.75 * level(c1, 9) + 0.25 * level(c2, 9)} {t0 + 1 * slot} {0.5 * level(c1, 9) + 0.5 * level(c2, 9)}
+ {t0 + 1 * slot + 0.5n} {0.25 * level(c1, 9) + 0.75 * level(c2, 9)} {t0 + 1 * slot + 1n} {level(c2, 9)}
+ {t0 + 2 * slot - 1n} {level(c2, 9)} {t0 + 2 * slot - 0.5n} {0.75 * level(c2, 9) + 0.25 * level(c3, 9)} {t0 + 2 * slot} {0.5 * level(c2, 9) + 0.5 * level(c3, 9)}
+ {t0 + 2 * slot + 0.5n} {0.25 * level(c2, 9) + 0.75 * level(c3, 9)} {t0 + 2 * slot + 1n} {level(c3, 9)}
+ {t0 + 3 * slot - 1n} {level(c3, 9)} {t0 + 3 * slot - 0.5n} {0.75 * level(c3, 9) + 0.25 * level(c4, 9)} {t0 + 3 * slot} {0.5 * level(c3, 9) + 0.5 * level(c4, 9)}
+ {t0 + 3 * slot + 0.5n} {0.25 * level(c3, 9) + 0.75 * level(c4, 9)} {t0 + 3 * slot + 1n} {level(c4, 9)}
+ {t0 + 4 * slot - 1n} {level(c4, 9)} {t0 + 4 * slot - 0.5n} {0.75 * level(c4, 9) + 0.25 * level(c5, 9)} {t0 + 4 * slot} {0.5 * level(c4, 9) + 0.5 * level(c5, 9)}
+ {t0 + 4 * slot + 0.5n} {0.25 * level(c4, 9) + 0.75 * level(c5, 9)} {t0 + 4 * slot + 1n} {level(c5, 9)}
+ {t0 + 5 * slot - 1n} {level(c5, 9)} {t0 + 5 * slot - 0.5n} {0.75 * level(c5, 9) + 0.25 * level(c6, 9)} {t0 + 5 * slot} {0.5 * level(c5, 9) + 0.5 * level(c6, 9)}
+ {t0 + 5 * slot + 0.5n} {0.25 * level(c5, 9) + 0.75 * level(c6, 9)} {t0 + 5 * slot + 1n} {level(c6, 9)}
+ {t0 + 6 * slot - 1n} {level(c6, 9)} {t0 + 6 * slot - 0.5n} {0.75 * level(c6, 9) + 0.25 * level(c7, 9)} {t0 + 6 * slot} {0.5 * level(c6, 9) + 0.5 * level(c7, 9)}
+ {t0 + 6 * slot + 0.5n} {0.25 * level(c6, 9) + 0.75 * level(c7, 9)} {t0 + 6 * slot + 1n} {level(c7, 9)})
XIDIN0 din0 nin0 vddd 0 sg13g2_inv_1
XIDIN1 din1 nin1 vddd 0 sg13g2_inv_1
XIDIN2 din2 nin2 vddd 0 sg13g2_inv_1
XIDIN3 din3 nin3 vddd 0 sg13g2_inv_1
XIDIN4 din4 nin4 vddd 0 sg13g2_inv_1
XIDIN5 din5 nin5 vddd 0 sg13g2_inv_1
XIDIN6 din6 nin6 vddd 0 sg13g2_inv_1
XIDIN7 din7 nin7 vddd 0 sg13g2_inv_1
XIDIN8 din8 nin8 vddd 0 sg13g2_inv_1
XIDIN9 din9 nin9 vddd 0 sg13g2_inv_1
