# sdlclkp_2 CLK to GCLK into 300 um of li1, driven by dlclkp_1 through 150 um of li1, received by the D pin of dlxbn_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.1

[upstream.wire]
class = "resistive"
length_um = 150

[cell]
name = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlxbn_1"
pin = "D"
