# dlxbn_1 D to Q into 500 um of met3, driven by dlclkp_4 through 1000 um of met3, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.1

[upstream.wire]
class = "capacitive"
length_um = 1000

[cell]
name = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }

[wire]
class = "capacitive"
length_um = 500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
