# dfxtp_4 CLK to Q with D = 1, so Q rises at the rising CLK edge, into 800 um of met1, driven by dlclkp_4 through 500 um of met1, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.2

[upstream.wire]
class = "intermediate"
length_um = 500

[cell]
name = "sky130_fd_sc_hd__dfxtp_4"
arc = "CLK_to_Q"
side_pins = { D = 1 }

[wire]
class = "intermediate"
length_um = 800
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
