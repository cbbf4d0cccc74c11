# dlclkp_4 CLK to GCLK into 800 um of met1, driven by dlxbn_1 through 300 um of met1, received by the CLK pin of dfxtp_4 with D = 1

[upstream]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
input_slew_ns = 0.08

[upstream.wire]
class = "intermediate"
length_um = 300

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "intermediate"
length_um = 800
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfxtp_4"
pin = "CLK"
side_pins = { D = 1 }
