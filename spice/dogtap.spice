* dogtap
* OUT and SENSE are joined at the pin, so the loop closes through the pad wiring.
.subckt dogtap DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 LOAD CLK RST_N REFH REFL OUT VDDA VDDD VSSA VSSD

* data register
XREG CLK RST_N LOAD DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VDDD VSSD dogtap_register

* core
XCORE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 REFH REFL OUT OUT VDDA VDDD VSSA VSSD dogtap_core
.ends dogtap
