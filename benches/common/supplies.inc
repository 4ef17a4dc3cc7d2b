* Supplies and references

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* references through their 50 Ohm source
VREFH refh_src 0 2.75
VREFL refl_src 0 0.25
RREFH refh_src refh 50
RREFL refl_src refl 50
