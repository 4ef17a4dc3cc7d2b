* Supplies and references that ramp up, VDDA first

* VDDA, then the references after it, then VDDD 55 us after the ramp
VDDA vdda 0 PWL(0 {vdd * on} {tramp} {vdd})
VDDD vddd 0 PWL(0 {vddd * on} {tramp + 55u} {vddd * on} {tramp + 56u} {vddd})
VREFH refh_src 0 PWL(0 {2.75 * on} {tramp} {2.75 * on} {tramp + 2u} 2.75)
VREFL refl_src 0 PWL(0 {0.25 * on} {tramp} {0.25 * on} {tramp + 2u} 0.25)
RREFH refh_src refh 50
RREFL refl_src refl 50
