dogtap stability bench
* Loop gain broken between OUT and SENSE, two loads, five codes

* KLU solver: with Sparse 1.3 every nodeset iteration of a circuit this size costs about 0.2 s
.option klu

.include spice/dogtap_core.spice
.include spice/tree_even.spice
.include spice/buffer.spice

.param code=512 cl_pf=10
.func codeat(i) {code}

.include benches/common/supplies.inc
.include benches/common/code.inc

* device, loop closed for DC through LBREAK and opened for AC by CINJECT
XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 refh refl out sense vdda vddd 0 0 dogtap_core
LBREAK out sense 1T
CINJECT sense inject 1
VINJECT inject 0 dc 0 ac 1

* pin load with the capacitor under test
RSERIES out load 100
RLOAD load 0 10k
CLOAD load 0 {cl_pf * 1p}

.control
foreach load 10 100
  foreach code 16 512 1008 144 272
    alterparam cl_pf = $load
    alterparam code = $code
    reset
    ac dec 20 1k 1g
    let loop = -v(out) / v(sense)
    let loop_db = db(loop)
    let loop_phase = 180 / pi * cph(loop)
    meas ac unity when loop_db=0 fall=1
    meas ac phase_unity find loop_phase at=unity
    meas ac dc_gain find loop_db at=1k
    let margin = 180 + phase_unity
    echo "margin $code $load $&unity $&dc_gain $&margin"
  end
end
.endc
.end
