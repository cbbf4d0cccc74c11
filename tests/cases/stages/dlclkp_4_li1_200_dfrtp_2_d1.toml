# dlclkp_4 CLK to GCLK into 200 um of li1, driven by dlxbn_1 through 100 um of li1, received by the CLK pin of dfrtp_2 with D = 1

[upstream]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
input_slew_ns = 0.03

[upstream.wire]
class = "resistive"
length_um = 100

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "resistive"
length_um = 200
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfrtp_2"
pin = "CLK"
side_pins = { D = 1, RESET_B = 1 }
