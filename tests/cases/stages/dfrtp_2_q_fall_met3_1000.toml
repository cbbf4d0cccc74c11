# dfrtp_2 CLK to Q with D = 0, so Q falls at the rising CLK edge, into 1000 um of met3, driven by dlclkp_4 through 500 um of met3, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.3

[upstream.wire]
class = "capacitive"
length_um = 500

[cell]
name = "sky130_fd_sc_hd__dfrtp_2"
arc = "CLK_to_Q"
side_pins = { D = 0, RESET_B = 1 }

[wire]
class = "capacitive"
length_um = 1000
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
