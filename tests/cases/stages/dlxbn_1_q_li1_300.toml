# dlxbn_1 D to Q into 300 um of li1, driven by dlclkp_4 through 300 um of li1, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.2

[upstream.wire]
class = "resistive"
length_um = 300

[cell]
name = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
