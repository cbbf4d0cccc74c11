# dlclkp_4 CLK to GCLK into 300 um of li1, driven by dlclkp_1 through 500 um of met1, received by the D pin of dlxbn_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "intermediate"
length_um = 500

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlxbn_1"
pin = "D"
