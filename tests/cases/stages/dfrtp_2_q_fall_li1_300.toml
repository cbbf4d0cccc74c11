# dfrtp_2 CLK to Q with D = 0, so Q falls at the rising CLK edge, into 300 um of li1, driven by dlclkp_4 through 100 um of li1, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.1

[upstream.wire]
class = "resistive"
length_um = 100

[cell]
name = "sky130_fd_sc_hd__dfrtp_2"
arc = "CLK_to_Q"
side_pins = { D = 0, RESET_B = 1 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
