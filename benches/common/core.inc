* Core with feedback at the pin, and the pin load

XDUT d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 refh refl out out vdda vddd 0 0 dogtap_core
RSERIES out load 100
RLOAD load 0 10k
CLOAD load 0 50p
