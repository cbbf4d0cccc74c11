# dlxbn_1 D to Q into 300 um of met1, driven by dlclkp_1 through 1000 um of met1, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.02

[upstream.wire]
class = "intermediate"
length_um = 1000

[cell]
name = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }

[wire]
class = "intermediate"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
