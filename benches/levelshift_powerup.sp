dogtap level shifter power-up bench
* Written by benches/levelshift_decks.py (make decks).
* VDDA ramps in 10 ms with VDDD off. Eleven power-on resets drive 19 shifters each, as in
* the core, and every device draws its own mismatch.

.param tramp=10m

* supplies, with the core supply held off
VDDA vdda 0 PWL(0 0 {tramp} {vdd})
VDDD vddd 0 0

* power-on resets
XPOR0 porb0 vdda 0 por
XPOR1 porb1 vdda 0 por
XPOR2 porb2 vdda 0 por
XPOR3 porb3 vdda 0 por
XPOR4 porb4 vdda 0 por
XPOR5 porb5 vdda 0 por
XPOR6 porb6 vdda 0 por
XPOR7 porb7 vdda 0 por
XPOR8 porb8 vdda 0 por
XPOR9 porb9 vdda 0 por
XPOR10 porb10 vdda 0 por

* shifters, each input from its own unpowered kit inverter
XIN0_0 in0_0 0 vddd 0 sg13g2_inv_1
XLS0_0 in0_0 out0_0 outb0_0 porb0 vddd vdda 0 levelshift
XIN0_1 in0_1 0 vddd 0 sg13g2_inv_1
XLS0_1 in0_1 out0_1 outb0_1 porb0 vddd vdda 0 levelshift
XIN0_2 in0_2 0 vddd 0 sg13g2_inv_1
XLS0_2 in0_2 out0_2 outb0_2 porb0 vddd vdda 0 levelshift
XIN0_3 in0_3 0 vddd 0 sg13g2_inv_1
XLS0_3 in0_3 out0_3 outb0_3 porb0 vddd vdda 0 levelshift
XIN0_4 in0_4 0 vddd 0 sg13g2_inv_1
XLS0_4 in0_4 out0_4 outb0_4 porb0 vddd vdda 0 levelshift
XIN0_5 in0_5 0 vddd 0 sg13g2_inv_1
XLS0_5 in0_5 out0_5 outb0_5 porb0 vddd vdda 0 levelshift
XIN0_6 in0_6 0 vddd 0 sg13g2_inv_1
XLS0_6 in0_6 out0_6 outb0_6 porb0 vddd vdda 0 levelshift
XIN0_7 in0_7 0 vddd 0 sg13g2_inv_1
XLS0_7 in0_7 out0_7 outb0_7 porb0 vddd vdda 0 levelshift
XIN0_8 in0_8 0 vddd 0 sg13g2_inv_1
XLS0_8 in0_8 out0_8 outb0_8 porb0 vddd vdda 0 levelshift
XIN0_9 in0_9 0 vddd 0 sg13g2_inv_1
XLS0_9 in0_9 out0_9 outb0_9 porb0 vddd vdda 0 levelshift
XIN0_10 in0_10 0 vddd 0 sg13g2_inv_1
XLS0_10 in0_10 out0_10 outb0_10 porb0 vddd vdda 0 levelshift
XIN0_11 in0_11 0 vddd 0 sg13g2_inv_1
XLS0_11 in0_11 out0_11 outb0_11 porb0 vddd vdda 0 levelshift
XIN0_12 in0_12 0 vddd 0 sg13g2_inv_1
XLS0_12 in0_12 out0_12 outb0_12 porb0 vddd vdda 0 levelshift
XIN0_13 in0_13 0 vddd 0 sg13g2_inv_1
XLS0_13 in0_13 out0_13 outb0_13 porb0 vddd vdda 0 levelshift
XIN0_14 in0_14 0 vddd 0 sg13g2_inv_1
XLS0_14 in0_14 out0_14 outb0_14 porb0 vddd vdda 0 levelshift
XIN0_15 in0_15 0 vddd 0 sg13g2_inv_1
XLS0_15 in0_15 out0_15 outb0_15 porb0 vddd vdda 0 levelshift
XIN0_16 in0_16 0 vddd 0 sg13g2_inv_1
XLS0_16 in0_16 out0_16 outb0_16 porb0 vddd vdda 0 levelshift
XIN0_17 in0_17 0 vddd 0 sg13g2_inv_1
XLS0_17 in0_17 out0_17 outb0_17 porb0 vddd vdda 0 levelshift
XIN0_18 in0_18 0 vddd 0 sg13g2_inv_1
XLS0_18 in0_18 out0_18 outb0_18 porb0 vddd vdda 0 levelshift
XIN1_0 in1_0 0 vddd 0 sg13g2_inv_1
XLS1_0 in1_0 out1_0 outb1_0 porb1 vddd vdda 0 levelshift
XIN1_1 in1_1 0 vddd 0 sg13g2_inv_1
XLS1_1 in1_1 out1_1 outb1_1 porb1 vddd vdda 0 levelshift
XIN1_2 in1_2 0 vddd 0 sg13g2_inv_1
XLS1_2 in1_2 out1_2 outb1_2 porb1 vddd vdda 0 levelshift
XIN1_3 in1_3 0 vddd 0 sg13g2_inv_1
XLS1_3 in1_3 out1_3 outb1_3 porb1 vddd vdda 0 levelshift
XIN1_4 in1_4 0 vddd 0 sg13g2_inv_1
XLS1_4 in1_4 out1_4 outb1_4 porb1 vddd vdda 0 levelshift
XIN1_5 in1_5 0 vddd 0 sg13g2_inv_1
XLS1_5 in1_5 out1_5 outb1_5 porb1 vddd vdda 0 levelshift
XIN1_6 in1_6 0 vddd 0 sg13g2_inv_1
XLS1_6 in1_6 out1_6 outb1_6 porb1 vddd vdda 0 levelshift
XIN1_7 in1_7 0 vddd 0 sg13g2_inv_1
XLS1_7 in1_7 out1_7 outb1_7 porb1 vddd vdda 0 levelshift
XIN1_8 in1_8 0 vddd 0 sg13g2_inv_1
XLS1_8 in1_8 out1_8 outb1_8 porb1 vddd vdda 0 levelshift
XIN1_9 in1_9 0 vddd 0 sg13g2_inv_1
XLS1_9 in1_9 out1_9 outb1_9 porb1 vddd vdda 0 levelshift
XIN1_10 in1_10 0 vddd 0 sg13g2_inv_1
XLS1_10 in1_10 out1_10 outb1_10 porb1 vddd vdda 0 levelshift
XIN1_11 in1_11 0 vddd 0 sg13g2_inv_1
XLS1_11 in1_11 out1_11 outb1_11 porb1 vddd vdda 0 levelshift
XIN1_12 in1_12 0 vddd 0 sg13g2_inv_1
XLS1_12 in1_12 out1_12 outb1_12 porb1 vddd vdda 0 levelshift
XIN1_13 in1_13 0 vddd 0 sg13g2_inv_1
XLS1_13 in1_13 out1_13 outb1_13 porb1 vddd vdda 0 levelshift
XIN1_14 in1_14 0 vddd 0 sg13g2_inv_1
XLS1_14 in1_14 out1_14 outb1_14 porb1 vddd vdda 0 levelshift
XIN1_15 in1_15 0 vddd 0 sg13g2_inv_1
XLS1_15 in1_15 out1_15 outb1_15 porb1 vddd vdda 0 levelshift
XIN1_16 in1_16 0 vddd 0 sg13g2_inv_1
XLS1_16 in1_16 out1_16 outb1_16 porb1 vddd vdda 0 levelshift
XIN1_17 in1_17 0 vddd 0 sg13g2_inv_1
XLS1_17 in1_17 out1_17 outb1_17 porb1 vddd vdda 0 levelshift
XIN1_18 in1_18 0 vddd 0 sg13g2_inv_1
XLS1_18 in1_18 out1_18 outb1_18 porb1 vddd vdda 0 levelshift
XIN2_0 in2_0 0 vddd 0 sg13g2_inv_1
XLS2_0 in2_0 out2_0 outb2_0 porb2 vddd vdda 0 levelshift
XIN2_1 in2_1 0 vddd 0 sg13g2_inv_1
XLS2_1 in2_1 out2_1 outb2_1 porb2 vddd vdda 0 levelshift
XIN2_2 in2_2 0 vddd 0 sg13g2_inv_1
XLS2_2 in2_2 out2_2 outb2_2 porb2 vddd vdda 0 levelshift
XIN2_3 in2_3 0 vddd 0 sg13g2_inv_1
XLS2_3 in2_3 out2_3 outb2_3 porb2 vddd vdda 0 levelshift
XIN2_4 in2_4 0 vddd 0 sg13g2_inv_1
XLS2_4 in2_4 out2_4 outb2_4 porb2 vddd vdda 0 levelshift
XIN2_5 in2_5 0 vddd 0 sg13g2_inv_1
XLS2_5 in2_5 out2_5 outb2_5 porb2 vddd vdda 0 levelshift
XIN2_6 in2_6 0 vddd 0 sg13g2_inv_1
XLS2_6 in2_6 out2_6 outb2_6 porb2 vddd vdda 0 levelshift
XIN2_7 in2_7 0 vddd 0 sg13g2_inv_1
XLS2_7 in2_7 out2_7 outb2_7 porb2 vddd vdda 0 levelshift
XIN2_8 in2_8 0 vddd 0 sg13g2_inv_1
XLS2_8 in2_8 out2_8 outb2_8 porb2 vddd vdda 0 levelshift
XIN2_9 in2_9 0 vddd 0 sg13g2_inv_1
XLS2_9 in2_9 out2_9 outb2_9 porb2 vddd vdda 0 levelshift
XIN2_10 in2_10 0 vddd 0 sg13g2_inv_1
XLS2_10 in2_10 out2_10 outb2_10 porb2 vddd vdda 0 levelshift
XIN2_11 in2_11 0 vddd 0 sg13g2_inv_1
XLS2_11 in2_11 out2_11 outb2_11 porb2 vddd vdda 0 levelshift
XIN2_12 in2_12 0 vddd 0 sg13g2_inv_1
XLS2_12 in2_12 out2_12 outb2_12 porb2 vddd vdda 0 levelshift
XIN2_13 in2_13 0 vddd 0 sg13g2_inv_1
XLS2_13 in2_13 out2_13 outb2_13 porb2 vddd vdda 0 levelshift
XIN2_14 in2_14 0 vddd 0 sg13g2_inv_1
XLS2_14 in2_14 out2_14 outb2_14 porb2 vddd vdda 0 levelshift
XIN2_15 in2_15 0 vddd 0 sg13g2_inv_1
XLS2_15 in2_15 out2_15 outb2_15 porb2 vddd vdda 0 levelshift
XIN2_16 in2_16 0 vddd 0 sg13g2_inv_1
XLS2_16 in2_16 out2_16 outb2_16 porb2 vddd vdda 0 levelshift
XIN2_17 in2_17 0 vddd 0 sg13g2_inv_1
XLS2_17 in2_17 out2_17 outb2_17 porb2 vddd vdda 0 levelshift
XIN2_18 in2_18 0 vddd 0 sg13g2_inv_1
XLS2_18 in2_18 out2_18 outb2_18 porb2 vddd vdda 0 levelshift
XIN3_0 in3_0 0 vddd 0 sg13g2_inv_1
XLS3_0 in3_0 out3_0 outb3_0 porb3 vddd vdda 0 levelshift
XIN3_1 in3_1 0 vddd 0 sg13g2_inv_1
XLS3_1 in3_1 out3_1 outb3_1 porb3 vddd vdda 0 levelshift
XIN3_2 in3_2 0 vddd 0 sg13g2_inv_1
XLS3_2 in3_2 out3_2 outb3_2 porb3 vddd vdda 0 levelshift
XIN3_3 in3_3 0 vddd 0 sg13g2_inv_1
XLS3_3 in3_3 out3_3 outb3_3 porb3 vddd vdda 0 levelshift
XIN3_4 in3_4 0 vddd 0 sg13g2_inv_1
XLS3_4 in3_4 out3_4 outb3_4 porb3 vddd vdda 0 levelshift
XIN3_5 in3_5 0 vddd 0 sg13g2_inv_1
XLS3_5 in3_5 out3_5 outb3_5 porb3 vddd vdda 0 levelshift
XIN3_6 in3_6 0 vddd 0 sg13g2_inv_1
XLS3_6 in3_6 out3_6 outb3_6 porb3 vddd vdda 0 levelshift
XIN3_7 in3_7 0 vddd 0 sg13g2_inv_1
XLS3_7 in3_7 out3_7 outb3_7 porb3 vddd vdda 0 levelshift
XIN3_8 in3_8 0 vddd 0 sg13g2_inv_1
XLS3_8 in3_8 out3_8 outb3_8 porb3 vddd vdda 0 levelshift
XIN3_9 in3_9 0 vddd 0 sg13g2_inv_1
XLS3_9 in3_9 out3_9 outb3_9 porb3 vddd vdda 0 levelshift
XIN3_10 in3_10 0 vddd 0 sg13g2_inv_1
XLS3_10 in3_10 out3_10 outb3_10 porb3 vddd vdda 0 levelshift
XIN3_11 in3_11 0 vddd 0 sg13g2_inv_1
XLS3_11 in3_11 out3_11 outb3_11 porb3 vddd vdda 0 levelshift
XIN3_12 in3_12 0 vddd 0 sg13g2_inv_1
XLS3_12 in3_12 out3_12 outb3_12 porb3 vddd vdda 0 levelshift
XIN3_13 in3_13 0 vddd 0 sg13g2_inv_1
XLS3_13 in3_13 out3_13 outb3_13 porb3 vddd vdda 0 levelshift
XIN3_14 in3_14 0 vddd 0 sg13g2_inv_1
XLS3_14 in3_14 out3_14 outb3_14 porb3 vddd vdda 0 levelshift
XIN3_15 in3_15 0 vddd 0 sg13g2_inv_1
XLS3_15 in3_15 out3_15 outb3_15 porb3 vddd vdda 0 levelshift
XIN3_16 in3_16 0 vddd 0 sg13g2_inv_1
XLS3_16 in3_16 out3_16 outb3_16 porb3 vddd vdda 0 levelshift
XIN3_17 in3_17 0 vddd 0 sg13g2_inv_1
XLS3_17 in3_17 out3_17 outb3_17 porb3 vddd vdda 0 levelshift
XIN3_18 in3_18 0 vddd 0 sg13g2_inv_1
XLS3_18 in3_18 out3_18 outb3_18 porb3 vddd vdda 0 levelshift
XIN4_0 in4_0 0 vddd 0 sg13g2_inv_1
XLS4_0 in4_0 out4_0 outb4_0 porb4 vddd vdda 0 levelshift
XIN4_1 in4_1 0 vddd 0 sg13g2_inv_1
XLS4_1 in4_1 out4_1 outb4_1 porb4 vddd vdda 0 levelshift
XIN4_2 in4_2 0 vddd 0 sg13g2_inv_1
XLS4_2 in4_2 out4_2 outb4_2 porb4 vddd vdda 0 levelshift
XIN4_3 in4_3 0 vddd 0 sg13g2_inv_1
XLS4_3 in4_3 out4_3 outb4_3 porb4 vddd vdda 0 levelshift
XIN4_4 in4_4 0 vddd 0 sg13g2_inv_1
XLS4_4 in4_4 out4_4 outb4_4 porb4 vddd vdda 0 levelshift
XIN4_5 in4_5 0 vddd 0 sg13g2_inv_1
XLS4_5 in4_5 out4_5 outb4_5 porb4 vddd vdda 0 levelshift
XIN4_6 in4_6 0 vddd 0 sg13g2_inv_1
XLS4_6 in4_6 out4_6 outb4_6 porb4 vddd vdda 0 levelshift
XIN4_7 in4_7 0 vddd 0 sg13g2_inv_1
XLS4_7 in4_7 out4_7 outb4_7 porb4 vddd vdda 0 levelshift
XIN4_8 in4_8 0 vddd 0 sg13g2_inv_1
XLS4_8 in4_8 out4_8 outb4_8 porb4 vddd vdda 0 levelshift
XIN4_9 in4_9 0 vddd 0 sg13g2_inv_1
XLS4_9 in4_9 out4_9 outb4_9 porb4 vddd vdda 0 levelshift
XIN4_10 in4_10 0 vddd 0 sg13g2_inv_1
XLS4_10 in4_10 out4_10 outb4_10 porb4 vddd vdda 0 levelshift
XIN4_11 in4_11 0 vddd 0 sg13g2_inv_1
XLS4_11 in4_11 out4_11 outb4_11 porb4 vddd vdda 0 levelshift
XIN4_12 in4_12 0 vddd 0 sg13g2_inv_1
XLS4_12 in4_12 out4_12 outb4_12 porb4 vddd vdda 0 levelshift
XIN4_13 in4_13 0 vddd 0 sg13g2_inv_1
XLS4_13 in4_13 out4_13 outb4_13 porb4 vddd vdda 0 levelshift
XIN4_14 in4_14 0 vddd 0 sg13g2_inv_1
XLS4_14 in4_14 out4_14 outb4_14 porb4 vddd vdda 0 levelshift
XIN4_15 in4_15 0 vddd 0 sg13g2_inv_1
XLS4_15 in4_15 out4_15 outb4_15 porb4 vddd vdda 0 levelshift
XIN4_16 in4_16 0 vddd 0 sg13g2_inv_1
XLS4_16 in4_16 out4_16 outb4_16 porb4 vddd vdda 0 levelshift
XIN4_17 in4_17 0 vddd 0 sg13g2_inv_1
XLS4_17 in4_17 out4_17 outb4_17 porb4 vddd vdda 0 levelshift
XIN4_18 in4_18 0 vddd 0 sg13g2_inv_1
XLS4_18 in4_18 out4_18 outb4_18 porb4 vddd vdda 0 levelshift
XIN5_0 in5_0 0 vddd 0 sg13g2_inv_1
XLS5_0 in5_0 out5_0 outb5_0 porb5 vddd vdda 0 levelshift
XIN5_1 in5_1 0 vddd 0 sg13g2_inv_1
XLS5_1 in5_1 out5_1 outb5_1 porb5 vddd vdda 0 levelshift
XIN5_2 in5_2 0 vddd 0 sg13g2_inv_1
XLS5_2 in5_2 out5_2 outb5_2 porb5 vddd vdda 0 levelshift
XIN5_3 in5_3 0 vddd 0 sg13g2_inv_1
XLS5_3 in5_3 out5_3 outb5_3 porb5 vddd vdda 0 levelshift
XIN5_4 in5_4 0 vddd 0 sg13g2_inv_1
XLS5_4 in5_4 out5_4 outb5_4 porb5 vddd vdda 0 levelshift
XIN5_5 in5_5 0 vddd 0 sg13g2_inv_1
XLS5_5 in5_5 out5_5 outb5_5 porb5 vddd vdda 0 levelshift
XIN5_6 in5_6 0 vddd 0 sg13g2_inv_1
XLS5_6 in5_6 out5_6 outb5_6 porb5 vddd vdda 0 levelshift
XIN5_7 in5_7 0 vddd 0 sg13g2_inv_1
XLS5_7 in5_7 out5_7 outb5_7 porb5 vddd vdda 0 levelshift
XIN5_8 in5_8 0 vddd 0 sg13g2_inv_1
XLS5_8 in5_8 out5_8 outb5_8 porb5 vddd vdda 0 levelshift
XIN5_9 in5_9 0 vddd 0 sg13g2_inv_1
XLS5_9 in5_9 out5_9 outb5_9 porb5 vddd vdda 0 levelshift
XIN5_10 in5_10 0 vddd 0 sg13g2_inv_1
XLS5_10 in5_10 out5_10 outb5_10 porb5 vddd vdda 0 levelshift
XIN5_11 in5_11 0 vddd 0 sg13g2_inv_1
XLS5_11 in5_11 out5_11 outb5_11 porb5 vddd vdda 0 levelshift
XIN5_12 in5_12 0 vddd 0 sg13g2_inv_1
XLS5_12 in5_12 out5_12 outb5_12 porb5 vddd vdda 0 levelshift
XIN5_13 in5_13 0 vddd 0 sg13g2_inv_1
XLS5_13 in5_13 out5_13 outb5_13 porb5 vddd vdda 0 levelshift
XIN5_14 in5_14 0 vddd 0 sg13g2_inv_1
XLS5_14 in5_14 out5_14 outb5_14 porb5 vddd vdda 0 levelshift
XIN5_15 in5_15 0 vddd 0 sg13g2_inv_1
XLS5_15 in5_15 out5_15 outb5_15 porb5 vddd vdda 0 levelshift
XIN5_16 in5_16 0 vddd 0 sg13g2_inv_1
XLS5_16 in5_16 out5_16 outb5_16 porb5 vddd vdda 0 levelshift
XIN5_17 in5_17 0 vddd 0 sg13g2_inv_1
XLS5_17 in5_17 out5_17 outb5_17 porb5 vddd vdda 0 levelshift
XIN5_18 in5_18 0 vddd 0 sg13g2_inv_1
XLS5_18 in5_18 out5_18 outb5_18 porb5 vddd vdda 0 levelshift
XIN6_0 in6_0 0 vddd 0 sg13g2_inv_1
XLS6_0 in6_0 out6_0 outb6_0 porb6 vddd vdda 0 levelshift
XIN6_1 in6_1 0 vddd 0 sg13g2_inv_1
XLS6_1 in6_1 out6_1 outb6_1 porb6 vddd vdda 0 levelshift
XIN6_2 in6_2 0 vddd 0 sg13g2_inv_1
XLS6_2 in6_2 out6_2 outb6_2 porb6 vddd vdda 0 levelshift
XIN6_3 in6_3 0 vddd 0 sg13g2_inv_1
XLS6_3 in6_3 out6_3 outb6_3 porb6 vddd vdda 0 levelshift
XIN6_4 in6_4 0 vddd 0 sg13g2_inv_1
XLS6_4 in6_4 out6_4 outb6_4 porb6 vddd vdda 0 levelshift
XIN6_5 in6_5 0 vddd 0 sg13g2_inv_1
XLS6_5 in6_5 out6_5 outb6_5 porb6 vddd vdda 0 levelshift
XIN6_6 in6_6 0 vddd 0 sg13g2_inv_1
XLS6_6 in6_6 out6_6 outb6_6 porb6 vddd vdda 0 levelshift
XIN6_7 in6_7 0 vddd 0 sg13g2_inv_1
XLS6_7 in6_7 out6_7 outb6_7 porb6 vddd vdda 0 levelshift
XIN6_8 in6_8 0 vddd 0 sg13g2_inv_1
XLS6_8 in6_8 out6_8 outb6_8 porb6 vddd vdda 0 levelshift
XIN6_9 in6_9 0 vddd 0 sg13g2_inv_1
XLS6_9 in6_9 out6_9 outb6_9 porb6 vddd vdda 0 levelshift
XIN6_10 in6_10 0 vddd 0 sg13g2_inv_1
XLS6_10 in6_10 out6_10 outb6_10 porb6 vddd vdda 0 levelshift
XIN6_11 in6_11 0 vddd 0 sg13g2_inv_1
XLS6_11 in6_11 out6_11 outb6_11 porb6 vddd vdda 0 levelshift
XIN6_12 in6_12 0 vddd 0 sg13g2_inv_1
XLS6_12 in6_12 out6_12 outb6_12 porb6 vddd vdda 0 levelshift
XIN6_13 in6_13 0 vddd 0 sg13g2_inv_1
XLS6_13 in6_13 out6_13 outb6_13 porb6 vddd vdda 0 levelshift
XIN6_14 in6_14 0 vddd 0 sg13g2_inv_1
XLS6_14 in6_14 out6_14 outb6_14 porb6 vddd vdda 0 levelshift
XIN6_15 in6_15 0 vddd 0 sg13g2_inv_1
XLS6_15 in6_15 out6_15 outb6_15 porb6 vddd vdda 0 levelshift
XIN6_16 in6_16 0 vddd 0 sg13g2_inv_1
XLS6_16 in6_16 out6_16 outb6_16 porb6 vddd vdda 0 levelshift
XIN6_17 in6_17 0 vddd 0 sg13g2_inv_1
XLS6_17 in6_17 out6_17 outb6_17 porb6 vddd vdda 0 levelshift
XIN6_18 in6_18 0 vddd 0 sg13g2_inv_1
XLS6_18 in6_18 out6_18 outb6_18 porb6 vddd vdda 0 levelshift
XIN7_0 in7_0 0 vddd 0 sg13g2_inv_1
XLS7_0 in7_0 out7_0 outb7_0 porb7 vddd vdda 0 levelshift
XIN7_1 in7_1 0 vddd 0 sg13g2_inv_1
XLS7_1 in7_1 out7_1 outb7_1 porb7 vddd vdda 0 levelshift
XIN7_2 in7_2 0 vddd 0 sg13g2_inv_1
XLS7_2 in7_2 out7_2 outb7_2 porb7 vddd vdda 0 levelshift
XIN7_3 in7_3 0 vddd 0 sg13g2_inv_1
XLS7_3 in7_3 out7_3 outb7_3 porb7 vddd vdda 0 levelshift
XIN7_4 in7_4 0 vddd 0 sg13g2_inv_1
XLS7_4 in7_4 out7_4 outb7_4 porb7 vddd vdda 0 levelshift
XIN7_5 in7_5 0 vddd 0 sg13g2_inv_1
XLS7_5 in7_5 out7_5 outb7_5 porb7 vddd vdda 0 levelshift
XIN7_6 in7_6 0 vddd 0 sg13g2_inv_1
XLS7_6 in7_6 out7_6 outb7_6 porb7 vddd vdda 0 levelshift
XIN7_7 in7_7 0 vddd 0 sg13g2_inv_1
XLS7_7 in7_7 out7_7 outb7_7 porb7 vddd vdda 0 levelshift
XIN7_8 in7_8 0 vddd 0 sg13g2_inv_1
XLS7_8 in7_8 out7_8 outb7_8 porb7 vddd vdda 0 levelshift
XIN7_9 in7_9 0 vddd 0 sg13g2_inv_1
XLS7_9 in7_9 out7_9 outb7_9 porb7 vddd vdda 0 levelshift
XIN7_10 in7_10 0 vddd 0 sg13g2_inv_1
XLS7_10 in7_10 out7_10 outb7_10 porb7 vddd vdda 0 levelshift
XIN7_11 in7_11 0 vddd 0 sg13g2_inv_1
XLS7_11 in7_11 out7_11 outb7_11 porb7 vddd vdda 0 levelshift
XIN7_12 in7_12 0 vddd 0 sg13g2_inv_1
XLS7_12 in7_12 out7_12 outb7_12 porb7 vddd vdda 0 levelshift
XIN7_13 in7_13 0 vddd 0 sg13g2_inv_1
XLS7_13 in7_13 out7_13 outb7_13 porb7 vddd vdda 0 levelshift
XIN7_14 in7_14 0 vddd 0 sg13g2_inv_1
XLS7_14 in7_14 out7_14 outb7_14 porb7 vddd vdda 0 levelshift
XIN7_15 in7_15 0 vddd 0 sg13g2_inv_1
XLS7_15 in7_15 out7_15 outb7_15 porb7 vddd vdda 0 levelshift
XIN7_16 in7_16 0 vddd 0 sg13g2_inv_1
XLS7_16 in7_16 out7_16 outb7_16 porb7 vddd vdda 0 levelshift
XIN7_17 in7_17 0 vddd 0 sg13g2_inv_1
XLS7_17 in7_17 out7_17 outb7_17 porb7 vddd vdda 0 levelshift
XIN7_18 in7_18 0 vddd 0 sg13g2_inv_1
XLS7_18 in7_18 out7_18 outb7_18 porb7 vddd vdda 0 levelshift
XIN8_0 in8_0 0 vddd 0 sg13g2_inv_1
XLS8_0 in8_0 out8_0 outb8_0 porb8 vddd vdda 0 levelshift
XIN8_1 in8_1 0 vddd 0 sg13g2_inv_1
XLS8_1 in8_1 out8_1 outb8_1 porb8 vddd vdda 0 levelshift
XIN8_2 in8_2 0 vddd 0 sg13g2_inv_1
XLS8_2 in8_2 out8_2 outb8_2 porb8 vddd vdda 0 levelshift
XIN8_3 in8_3 0 vddd 0 sg13g2_inv_1
XLS8_3 in8_3 out8_3 outb8_3 porb8 vddd vdda 0 levelshift
XIN8_4 in8_4 0 vddd 0 sg13g2_inv_1
XLS8_4 in8_4 out8_4 outb8_4 porb8 vddd vdda 0 levelshift
XIN8_5 in8_5 0 vddd 0 sg13g2_inv_1
XLS8_5 in8_5 out8_5 outb8_5 porb8 vddd vdda 0 levelshift
XIN8_6 in8_6 0 vddd 0 sg13g2_inv_1
XLS8_6 in8_6 out8_6 outb8_6 porb8 vddd vdda 0 levelshift
XIN8_7 in8_7 0 vddd 0 sg13g2_inv_1
XLS8_7 in8_7 out8_7 outb8_7 porb8 vddd vdda 0 levelshift
XIN8_8 in8_8 0 vddd 0 sg13g2_inv_1
XLS8_8 in8_8 out8_8 outb8_8 porb8 vddd vdda 0 levelshift
XIN8_9 in8_9 0 vddd 0 sg13g2_inv_1
XLS8_9 in8_9 out8_9 outb8_9 porb8 vddd vdda 0 levelshift
XIN8_10 in8_10 0 vddd 0 sg13g2_inv_1
XLS8_10 in8_10 out8_10 outb8_10 porb8 vddd vdda 0 levelshift
XIN8_11 in8_11 0 vddd 0 sg13g2_inv_1
XLS8_11 in8_11 out8_11 outb8_11 porb8 vddd vdda 0 levelshift
XIN8_12 in8_12 0 vddd 0 sg13g2_inv_1
XLS8_12 in8_12 out8_12 outb8_12 porb8 vddd vdda 0 levelshift
XIN8_13 in8_13 0 vddd 0 sg13g2_inv_1
XLS8_13 in8_13 out8_13 outb8_13 porb8 vddd vdda 0 levelshift
XIN8_14 in8_14 0 vddd 0 sg13g2_inv_1
XLS8_14 in8_14 out8_14 outb8_14 porb8 vddd vdda 0 levelshift
XIN8_15 in8_15 0 vddd 0 sg13g2_inv_1
XLS8_15 in8_15 out8_15 outb8_15 porb8 vddd vdda 0 levelshift
XIN8_16 in8_16 0 vddd 0 sg13g2_inv_1
XLS8_16 in8_16 out8_16 outb8_16 porb8 vddd vdda 0 levelshift
XIN8_17 in8_17 0 vddd 0 sg13g2_inv_1
XLS8_17 in8_17 out8_17 outb8_17 porb8 vddd vdda 0 levelshift
XIN8_18 in8_18 0 vddd 0 sg13g2_inv_1
XLS8_18 in8_18 out8_18 outb8_18 porb8 vddd vdda 0 levelshift
XIN9_0 in9_0 0 vddd 0 sg13g2_inv_1
XLS9_0 in9_0 out9_0 outb9_0 porb9 vddd vdda 0 levelshift
XIN9_1 in9_1 0 vddd 0 sg13g2_inv_1
XLS9_1 in9_1 out9_1 outb9_1 porb9 vddd vdda 0 levelshift
XIN9_2 in9_2 0 vddd 0 sg13g2_inv_1
XLS9_2 in9_2 out9_2 outb9_2 porb9 vddd vdda 0 levelshift
XIN9_3 in9_3 0 vddd 0 sg13g2_inv_1
XLS9_3 in9_3 out9_3 outb9_3 porb9 vddd vdda 0 levelshift
XIN9_4 in9_4 0 vddd 0 sg13g2_inv_1
XLS9_4 in9_4 out9_4 outb9_4 porb9 vddd vdda 0 levelshift
XIN9_5 in9_5 0 vddd 0 sg13g2_inv_1
XLS9_5 in9_5 out9_5 outb9_5 porb9 vddd vdda 0 levelshift
XIN9_6 in9_6 0 vddd 0 sg13g2_inv_1
XLS9_6 in9_6 out9_6 outb9_6 porb9 vddd vdda 0 levelshift
XIN9_7 in9_7 0 vddd 0 sg13g2_inv_1
XLS9_7 in9_7 out9_7 outb9_7 porb9 vddd vdda 0 levelshift
XIN9_8 in9_8 0 vddd 0 sg13g2_inv_1
XLS9_8 in9_8 out9_8 outb9_8 porb9 vddd vdda 0 levelshift
XIN9_9 in9_9 0 vddd 0 sg13g2_inv_1
XLS9_9 in9_9 out9_9 outb9_9 porb9 vddd vdda 0 levelshift
XIN9_10 in9_10 0 vddd 0 sg13g2_inv_1
XLS9_10 in9_10 out9_10 outb9_10 porb9 vddd vdda 0 levelshift
XIN9_11 in9_11 0 vddd 0 sg13g2_inv_1
XLS9_11 in9_11 out9_11 outb9_11 porb9 vddd vdda 0 levelshift
XIN9_12 in9_12 0 vddd 0 sg13g2_inv_1
XLS9_12 in9_12 out9_12 outb9_12 porb9 vddd vdda 0 levelshift
XIN9_13 in9_13 0 vddd 0 sg13g2_inv_1
XLS9_13 in9_13 out9_13 outb9_13 porb9 vddd vdda 0 levelshift
XIN9_14 in9_14 0 vddd 0 sg13g2_inv_1
XLS9_14 in9_14 out9_14 outb9_14 porb9 vddd vdda 0 levelshift
XIN9_15 in9_15 0 vddd 0 sg13g2_inv_1
XLS9_15 in9_15 out9_15 outb9_15 porb9 vddd vdda 0 levelshift
XIN9_16 in9_16 0 vddd 0 sg13g2_inv_1
XLS9_16 in9_16 out9_16 outb9_16 porb9 vddd vdda 0 levelshift
XIN9_17 in9_17 0 vddd 0 sg13g2_inv_1
XLS9_17 in9_17 out9_17 outb9_17 porb9 vddd vdda 0 levelshift
XIN9_18 in9_18 0 vddd 0 sg13g2_inv_1
XLS9_18 in9_18 out9_18 outb9_18 porb9 vddd vdda 0 levelshift
XIN10_0 in10_0 0 vddd 0 sg13g2_inv_1
XLS10_0 in10_0 out10_0 outb10_0 porb10 vddd vdda 0 levelshift
XIN10_1 in10_1 0 vddd 0 sg13g2_inv_1
XLS10_1 in10_1 out10_1 outb10_1 porb10 vddd vdda 0 levelshift
XIN10_2 in10_2 0 vddd 0 sg13g2_inv_1
XLS10_2 in10_2 out10_2 outb10_2 porb10 vddd vdda 0 levelshift
XIN10_3 in10_3 0 vddd 0 sg13g2_inv_1
XLS10_3 in10_3 out10_3 outb10_3 porb10 vddd vdda 0 levelshift
XIN10_4 in10_4 0 vddd 0 sg13g2_inv_1
XLS10_4 in10_4 out10_4 outb10_4 porb10 vddd vdda 0 levelshift
XIN10_5 in10_5 0 vddd 0 sg13g2_inv_1
XLS10_5 in10_5 out10_5 outb10_5 porb10 vddd vdda 0 levelshift
XIN10_6 in10_6 0 vddd 0 sg13g2_inv_1
XLS10_6 in10_6 out10_6 outb10_6 porb10 vddd vdda 0 levelshift
XIN10_7 in10_7 0 vddd 0 sg13g2_inv_1
XLS10_7 in10_7 out10_7 outb10_7 porb10 vddd vdda 0 levelshift
XIN10_8 in10_8 0 vddd 0 sg13g2_inv_1
XLS10_8 in10_8 out10_8 outb10_8 porb10 vddd vdda 0 levelshift
XIN10_9 in10_9 0 vddd 0 sg13g2_inv_1
XLS10_9 in10_9 out10_9 outb10_9 porb10 vddd vdda 0 levelshift
XIN10_10 in10_10 0 vddd 0 sg13g2_inv_1
XLS10_10 in10_10 out10_10 outb10_10 porb10 vddd vdda 0 levelshift
XIN10_11 in10_11 0 vddd 0 sg13g2_inv_1
XLS10_11 in10_11 out10_11 outb10_11 porb10 vddd vdda 0 levelshift
XIN10_12 in10_12 0 vddd 0 sg13g2_inv_1
XLS10_12 in10_12 out10_12 outb10_12 porb10 vddd vdda 0 levelshift
XIN10_13 in10_13 0 vddd 0 sg13g2_inv_1
XLS10_13 in10_13 out10_13 outb10_13 porb10 vddd vdda 0 levelshift
XIN10_14 in10_14 0 vddd 0 sg13g2_inv_1
XLS10_14 in10_14 out10_14 outb10_14 porb10 vddd vdda 0 levelshift
XIN10_15 in10_15 0 vddd 0 sg13g2_inv_1
XLS10_15 in10_15 out10_15 outb10_15 porb10 vddd vdda 0 levelshift
XIN10_16 in10_16 0 vddd 0 sg13g2_inv_1
XLS10_16 in10_16 out10_16 outb10_16 porb10 vddd vdda 0 levelshift
XIN10_17 in10_17 0 vddd 0 sg13g2_inv_1
XLS10_17 in10_17 out10_17 outb10_17 porb10 vddd vdda 0 levelshift
XIN10_18 in10_18 0 vddd 0 sg13g2_inv_1
XLS10_18 in10_18 out10_18 outb10_18 porb10 vddd vdda 0 levelshift

* The truncation tolerance is tightened, because otherwise the time step collapses
* at the release of some resets at ss_cold.
* KLU solver: it halves the run time of this deck against Sparse 1.3, with the same shifter counts
.option klu
.option method=gear reltol=1e-4 trtol=1
.control
* save the nodes read below
save v(vdda)
foreach group 0 1 2 3 4 5 6 7 8 9 10
  save v(porb{$group})
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    save v(out{$group}_{$bit})
  end
end

* Hold the step to 2 us. With 10 us the solver steps over the onset of a release edge
* in 0.16 us, and Newton lands some latches of that reset in their other state. At 2 us the
* step across every edge is a few nanoseconds.
tran 5u 10m 0 2u

* count the outputs high at the end of the ramp
let last = length(time) - 1
let threshold = v(vdda)[last] / 2
let high = 0
foreach group 0 1 2 3 4 5 6 7 8 9 10
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
    let high = high + (v(out{$group}_{$bit})[last] gt threshold)
  end
end
echo "shifters_high = $&high"

* find the release level of each reset and the time step across its edge
let half = v(vdda) / 2
let releases = vector(11)
let steps = vector(11)
let index = 0
foreach group 0 1 2 3 4 5 6 7 8 9 10
  unlet release_at
  meas tran release_at when v(porb{$group})=half rise=last
  let lower = 0
  let upper = last
  while upper - lower > 1
    let middle = floor((lower + upper) / 2)
    if time[middle] < release_at
      let lower = middle
    else
      let upper = middle
    end
  end
  let releases[index] = v(vdda)[upper]
  let steps[index] = time[upper] - time[lower]
  let release_level = v(vdda)[upper]
  echo "reset $group released at $&release_level V"
  let index = index + 1
end
let release_low = vecmin(releases)
let release_high = vecmax(releases)
let release_step = vecmax(steps) * 1e9
echo "por_release_low_v = $&release_low"
echo "por_release_high_v = $&release_high"
echo "release_step_ns = $&release_step"
.endc
.end
