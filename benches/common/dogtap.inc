* DAC through its register, and the pin load

XDUT din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 load_en clk rst_n
+ refh refl out vdda vddd 0 0 dogtap
RSERIES out load 100
RLOAD load 0 10k
CLOAD load 0 50p
