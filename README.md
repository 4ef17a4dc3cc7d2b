# dogtap

dogtap is a 10-bit voltage-output DAC with a rail-to-rail class-AB output buffer, built as the
analog-output peripheral of a general-purpose microcontroller on IHP SG13G2. The analog part uses
the 3.3 V sg13_hv devices with the kit's rppd resistors and cmim capacitors, and the logic uses
sg13g2_stdcell at 1.2 V.

It is a split DAC. A 256-unit rppd string divides the references into 256 intervals, and two
transmission-gate trees deliver the two ends of the selected interval as REF0 (even tap) and REF1
(odd tap). Four equal interpolating stages, each with an nMOS and a pMOS input pair, sum into one
folded-cascode stage with a floating class-AB output. D[1:0] is thermometer-decoded and each
stage select is XORed with D[2], because even and odd taps swap roles in alternate intervals. In
every interval exactly D[1:0] stages drive toward the upper tap, so the interpolation is
monotonic by construction. Feedback is taken at the pin.

```
 DIN[9:0] LOAD CLK RST_N        1.2 V | 3.3 V
  --> register --> decode --> 19 level shifters --+--------------+-------------+
      (dogtap)     (dogtap_core)                   | A_odd        | A_even      | S, SB
 REFH --50R--+                                     v              v             v
             |  rstring: 256 x rppd        tree_odd (tree7)   tree_even    buffer: 4 stages,
 REFL --50R--+  taps T0..T256 ------------------- REF1 ---------- REF0 ----> summer, class-AB
                                                                             output, Miller
                bias (start-up, filtered) --- IBN, IBP ---------------------> compensation
                                                                                 | OUT
                                                               SENSE <-----------+--- pin
                                                                 pin load: 100R + (10k || 50p)
```

The output voltage is `V(code) = VREFL + code * (VREFH - VREFL) / 1024`, where VREFL and VREFH
are the voltages at the reference pins. With the references at 0.25 V and 2.75 V, 1 LSB is
2.44 mV.

## Blocks

| Block | File | Contents | Ports |
|---|---|---|---|
| rstring | spice/rstring.spice | 256 rppd units of 93.8 Ohm, all oriented alike | REFH REFL T0..T256 VSSA |
| tree7 | spice/tree7.spice | binary tree of hv transmission gates, 128 leaves, root enable | T0..T127 OUT A[6:0] AB[6:0] EN ENB VDDA VSSA |
| tree_even | spice/tree_even.spice | tree7 on even taps 0 to 254 and the tap-256 gate | even taps, REF0, A_even[7:0] and complements |
| por | spice/por.spice | power-on reset: VDDA divider, level detector, output chain | PORB VDDA VSSA |
| levelshift | spice/levelshift.spice | 1.2 V to 3.3 V static latch, held at 0 by PORB, holds while VDDD is off | IN OUT OUTB PORB VDDD VDDA VSSA |
| stage | spice/stage.spice | select gates, degenerated nMOS and pMOS pairs, own tails | REF0 REF1 SEL SELB SENSE, four summing outputs, bias |
| summer | spice/summer.spice | folded cascode, pMOS signal mirror, floating class-AB control | summing nodes, gate drives, bias |
| buffer | spice/buffer.spice | four stages, summer, output pair, Miller capacitors | REF0 REF1 S[3:0] SB[3:0] OUT SENSE IBN IBP VDDA VSSA |
| bias | spice/bias.spice | Vgs/R reference, start-up, filtered outputs with bypass | IBN IBP VDDA VSSA |
| register | rtl/dogtap_register.sv | 10-bit data register, asynchronous active-low reset | DIN[9:0] LOAD CLK RST_N D[9:0] |
| decode | rtl/dogtap_decode.sv | odd and even tree addresses, thermometer and XOR selects | D[9:0] A_odd[6:0] A_even[7:0] S[3:0] |
| dogtap_core | spice/dogtap_core.spice | decode, power-on reset, level shifters, string, trees, bias, buffer | D[9:0] REFH REFL OUT SENSE VDDA VDDD VSSA VSSD |
| dogtap | spice/dogtap.spice | register and dogtap_core, OUT and SENSE joined at the pin | DIN[9:0] LOAD CLK RST_N REFH REFL OUT VDDA VDDD VSSA VSSD |

The register loads DIN on the rising CLK edge while LOAD is high. RST_N sets code 0. The sizes
of every block are printed, with the budget line that each serves, by the scripts in sizing/,
which read gm/ID and switch tables swept from the kit in ngspice (`make sizes`).

## Ratings

| Item | Range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| REFH, REFL | at most VDDA + 0.3 V, so VDDA must come up before the references |
| Pin load | 100 Ohm in series with 10 kOhm parallel to 50 pF (10 pF to 100 pF stable) |

REFH and REFL must never exceed VDDA + 0.3 V, because every pMOS of the trees has its n-well on
VDDA and the tap-256 gate would forward-bias into it. The datasheet will carry this limit once
it exists.

## Power-up

VDDA must come up first, and VDDD may stay off. The power-on reset (por) compares a divided VDDA
with an nMOS threshold and holds PORB low until VDDA reaches 1.83 to 1.99 V on a 10 ms ramp at the
three corners (levelshift_powerup bench, two samples of 11 resets each). While PORB is low, every
level shifter is held at code 0, so REF0 and REF1 are taps 0 and 1. The pin is not held at VREFL
while VDDA ramps. Until the bias cell has started, the output stage is unbiased, so on a fast ramp
the pin can rise far above VREFL and VDDA draws far more than its resting current. The reset draws
about 0.6 to 1.0 uA with its 19 shifters at rest.

The level shifters are static latches. Once released, they hold their state with VDDD off, and
they follow the decode as soon as VDDD passes about 0.6 V (ff_hot) to 0.85 V (ss_cold). The
register comes up with VDDD in no defined state, so you must hold RST_N low while VDDD comes up,
or load the code again, before you rely on the pin.

Allow 50 us after VDDA has reached its range and the references are applied before you load a code
or rely on the pin. Until then the pin can lie far from its code. The startup bench checks the bias
and the pin at that time.

A dip of VDDA to 1.0 V or lower resets every shifter to code 0, and a dip that stays above 1.7 V
keeps the code. A dip in between may do either, depending on its length and the corner, but all
shifters of the part go the same way.

## Results

Figures from the whole sign-off run `signoff run signoff/dogtap.toml` of 2026-12-23 (in `.ci/run`
on a clean clone of commit bfe8d45, 16 min 21 s on 8 cores), on the schematics with estimated
wire loads. Typical is tt (27 C, VDDA 3.3 V, VDDD 1.2 V); the worst is the least favourable of
tt, ss_cold (-40 C, 3.0 V) and ff_hot (105 C, 3.6 V), with the corner named. Nothing here is
extracted yet, and no figure comes from the model. Figures at five crossings of the
specification's ranges, the saturation margins and the mismatch run of the interpolation are in
doc/crossings.rst.

| Row | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| function_tt, function: largest pin error, seven codes through the register | at most 6 mV | 0.04 mV | 0.07 mV (ff_hot) | function |
| settle_rise: 0 to 1023, 0.5 LSB at the load | at most 2.5 us | 1.05 us | 1.37 us (ss_cold) | settle |
| settle_fall: 1023 to 0, 0.5 LSB at the load | at most 2.5 us | 0.87 us | 1.11 us (ss_cold) | settle |
| settle_overshoot_rise: beyond the final level, 0 to 1023 | at most 25 mV | 0.02 mV | 0.04 mV (ff_hot) | settle |
| settle_overshoot_fall: below the final level, 1023 to 0 | at most 25 mV | 0.02 mV | 2.36 mV (ff_hot) | settle |
| dnl: step-by-step, three intervals | at most 0.5 LSB | 0.008 LSB | 0.008 LSB (tt) | dnl |
| monotonic: smallest step | at least 0 | 0.992 LSB | 0.992 LSB (tt) | dnl |
| pin_error_16: mean and 3 sigma, 30 samples | within 6 mV | -3.08 to 2.50 mV | -3.30 mV (ss_cold) | accuracy |
| pin_error_512 | within 6 mV | -2.05 to 1.64 mV | -2.21 mV (ss_cold) | accuracy |
| pin_error_1008 | within 6 mV | -3.24 to 2.56 mV | -4.21 mV (ss_cold) | accuracy |
| phase_margin_10p: codes 16, 512, 1008 | at least 50 deg | 88.5 deg | 83.2 deg (ff_hot) | stability |
| phase_margin_100p | at least 50 deg | 71.1 deg | 61.8 deg (ff_hot) | stability |
| phase_margin_sweep_10p: codes 16, 144, 272, 512, 1008 | at least 50 deg | 84.2 deg | 76.8 deg (ff_hot) | stability |
| phase_margin_sweep_100p | at least 50 deg | 66.1 deg | 56.0 deg (ff_hot) | stability |
| summer_saturation: least Vds - Vdsat in the summer, 3.0 and 3.6 V | at least 30 mV | 67.6 mV (3.0 V) | 39.0 mV (ff_hot, 3.0 V) | margins |
| summer_saturation_mismatch: the same, mean - 3 sigma of 10 samples, 3.0 V | at least 0 | 50.4 mV | 21.2 mV (ff_hot), single-bench run | margins |
| startup: summer bias 50 us after a 10 us ramp, 3.0 and 3.6 V | 0.9 to 1.1 | 0.9993 to 0.9995 | 0.9992 (ss_cold, 3.6 V) | startup |
| startup_slow: the same after a 10 ms ramp | 0.9 to 1.1 | 0.99994 to 0.99996 | 0.99985 (ss_cold, 3.0 V) | startup_slow |
| vddd_off_pin: pin with VDDA up and VDDD off | 0.2 to 0.3 V | 0.255 V | 0.255 to 0.256 V over all corners | startup |
| slow_ramp_pin: pin at the end of the 10 ms ramp, VDDD off, 3.0 and 3.6 V | 0.2 to 0.3 V | 0.255 V | 0.255 to 0.256 V over all corners | startup_slow |
| noise_10k: output noise at 10 kHz, code 512 | at most 80 nV/rtHz | 43.1 nV/rtHz | 45.7 nV/rtHz (ff_hot) | noise |
| noise_integrated: 100 Hz to 100 kHz (stretch) | at most 40 uVrms | 13.3 uVrms | 14.1 uVrms (ff_hot) | noise |
| rppd_flicker_sign: resistor flicker generators below zero | 0 | 0 of 283 | 0 of 283 | noise |
| rppd_unit_flicker: one unit's flicker power at 10 Hz over thermal, less 1 | at least 0 | 50.6 | 36.7 (ff_hot) | rppd_unit |
| supply_current: supplies and references less the load, code 512 | at most 500 uA | 356 uA | stated at tt only | current |
| levelshift_powerup: shifters high of 209 after a 10 ms VDDA ramp, VDDD off, two samples | 0 | 0 | 0 (every corner and sample) | levelshift_powerup |
| por_release_high: highest release of 11 resets on that ramp | at most 2.6 V | 1.95 V | 1.99 V (ss_cold) | levelshift_powerup |
| levelshift_hold: shifters of 209 that lose their state in 3 ms with VDDD off, two samples | 0 | 0 | 0 (every corner and sample) | levelshift_hold |

In that run the row summer_saturation_mismatch drew its samples at tt alone, since a row with
samples and no corners runs at the typical corner. The row now names all three corners; its
figures at ss_cold (mean - 3 sigma 71.2 mV) and ff_hot (21.2 mV) come from the single-bench run
`signoff sim signoff/dogtap.toml margins --corner ff_hot,ss_cold,tt --samples 10` on commit
1251780, the same circuit.

The rows for the model, the logic bench and the flow have no bench yet and are listed in
signoff/pending with every part not built yet. The noise and settling rows ask for the extracted
buffer, and read the schematic until the buffer is drawn.

## Using it

You need the tools of this machine on PATH (ngspice, Yosys with read_slang, Python 3), the IHP
SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and `signoff`, the project's sign-off command. Only a
run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in signoff/pending.

To build everything from source and run the main job:

    make all

To run the measurement tests and the whole sign-off:

    make check

`.ci/run` installs what is missing, runs both and prints signoff/pending. While you work on a
block, run one bench at one corner with `signoff sim signoff/dogtap.toml BENCH --corner tt`.

## Verification

The benches are plain ngspice decks in benches/. They keep the 50 Ohm reference sources and the
pin load, and drive logic inputs through kit inverters. Operating-point and AC benches instantiate
dogtap_core and hold the code at the decode inputs. Transient benches instantiate dogtap and load
codes through the register. The figures that need more than ngspice's own measures come from
benches/measure.py, whose tests are in tests/ (`make test`).

| Bench | Rows | Run |
|---|---|---|
| function | function_tt, function | reset, then codes 0, 16, 256, 512, 768, 1008, 1023 through the register |
| settle | settle_rise, settle_fall, settle_overshoot_rise, settle_overshoot_fall | 0 to 1023 and back, 8 us each, settling and overshoot at the load node |
| dnl | dnl, monotonic | operating points at codes 19 to 24, 511 to 516, 1003 to 1008, with the stage weights of the three whole intervals |
| accuracy | pin_error_16, pin_error_512, pin_error_1008 | operating points, 30 mismatch samples |
| stability | phase_margin_10p, phase_margin_100p, phase_margin_sweep_10p, phase_margin_sweep_100p | loop gain between OUT and SENSE, five codes, two loads |
| startup | startup, vddd_off_pin | VDDA ramp of 10 us with VDDD off, then VDDD |
| startup_slow | startup_slow, slow_ramp_pin | VDDA ramp of 10 ms with VDDD off |
| levelshift_powerup | levelshift_powerup, por_release_high | 209 shifters under 11 resets, each device with its own mismatch, 10 ms VDDA ramp with VDDD off (deck written by benches/levelshift_decks.py) |
| levelshift_hold | levelshift_hold | 209 shifters, half holding OUT high, VDDA up and VDDD off for 3 ms (deck written by benches/levelshift_decks.py) |
| noise | noise_10k, noise_integrated, rppd_flicker_sign, rppd_flicker_found | .noise at code 512 |
| current | supply_current | transient at code 512 |
| margins | summer_saturation, summer_saturation_mismatch | operating points at codes 0, 16, 144, 272, 512, 1008, 1023, Vds against Vdsat of the summer and output devices, ten mismatch samples at 3.0 V for the second row |
| rppd_unit | rppd_unit_flicker | .noise of one string unit in both orientations |

Every bench sets nodesets for its first operating point: those of the register and decode are
written by synth/synth.py into build/logic, those of the level shifters and reset follow the code
in benches/common/core_nodeset.inc, and those of the bias cell and buffer are written by
benches/buffer_nodeset.py from follower sweeps at every locked corner and at 3.0, 3.3 and 3.6 V
(`make logic` runs both and writes the copy for benches that drive dogtap). The kit's
transistor models have no Newton limiting, and without a starting point an operating point of
the whole DAC costs thousands of iterations. The benches solve with KLU, whose nodeset
iterations cost a fraction of Sparse 1.3's, except the noise and rppd_unit benches, as ngspice
has no noise analysis with KLU. The two 10 ms ramps (startup_slow, levelshift_powerup) hold their
time step to 2 us, so that the step across the power-on reset's release stays a few nanoseconds
(Design failures, "The slow ramp lost its step at the reset's release").
The reset and clock edges of the transient benches are given in four pieces each, so that the
time step breaks at every quarter of an edge (doc/failures.rst, "The settle bench lost its time
step at the reset edge").

The crossings configuration, crossings/dogtap.toml, adds five corners beyond the locked ones
(slow and cold with fast passives, fast and slow MOS hot at 3.0 V, and each MOS corner with the
other passives) and the bench op_codes (the operating points of codes 200 to 247 from the
nodesets alone). You run every bench at those corners by hand outside CI with `make crossings`
(about 35 minutes on 6 cores). Its runs are recorded in doc/crossings.rst.

The mismatch configuration, mismatch/dogtap.toml, holds the dnl bench to its limits under
mismatch at tt. Its rows are listed below, and each runs 30 samples. The weight of a stage is its
step over the span of its interval, averaged over codes 20 to 24, 512 to 516 and 1004 to 1008, so
it is nominally 0.25. A weight of 0.125 to 0.375 is the DNL limit of 0.5 LSB written as a share of
the interval.

| Row | Figure | Limit |
|---|---|---|
| dnl_mismatch | dnl_max_lsb, every sample | at most 0.5 LSB |
| monotonic_mismatch | step_min_lsb, every sample | at least 0 LSB |
| weight_stage0 to weight_stage3 | weight_stage0 to weight_stage3, mean +/- 3 sigma | 0.125 to 0.375 |
| weight_stage0_mean to weight_stage3_mean | the same, mean (stretch) | none |
| weight_stage0_sigma to weight_stage3_sigma | the same, sigma (stretch) | none |

You run it by hand outside CI with `make mismatch`, which calls `signoff sim mismatch/dogtap.toml
dnl --corner tt --samples 30` on at most JOBS cores (6 unless you set it) and prints
build/mismatch/spec/table.md and values.csv, where every sample's DNL and smallest step stand
with its number. SAMPLES sets another count for a trial. The locked dnl and monotonic rows add
one run without mismatch. The run of 30 samples took 23 minutes on two cores, and its figures
(worst DNL 0.018 LSB, smallest step 0.983 LSB, weights within 0.2482 to 0.2519 at 3 sigma) are
in doc/crossings.rst.

The design review of the plan is kept in doc/design_review.rst and the design failures met so far
in doc/failures.rst.
