# sdlclkp_2 CLK to GCLK into 100 um of li1, driven by dlclkp_4 through 50 um of li1, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "resistive"
length_um = 50

[cell]
name = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }

[wire]
class = "resistive"
length_um = 100
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
