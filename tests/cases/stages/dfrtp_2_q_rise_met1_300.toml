# dfrtp_2 CLK to Q with D = 1, so Q rises at the rising CLK edge, into 300 um of met1, driven by dlclkp_1 through 800 um of met1, received by the D pin of dlxbn_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.02

[upstream.wire]
class = "intermediate"
length_um = 800

[cell]
name = "sky130_fd_sc_hd__dfrtp_2"
arc = "CLK_to_Q"
side_pins = { D = 1, RESET_B = 1 }

[wire]
class = "intermediate"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlxbn_1"
pin = "D"
