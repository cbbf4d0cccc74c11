# sdlclkp_2 CLK to GCLK into 1500 um of met3, driven by dlclkp_1 through 500 um of met3, received by the CLK pin of dlclkp_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.02

[upstream.wire]
class = "capacitive"
length_um = 500

[cell]
name = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }

[wire]
class = "capacitive"
length_um = 1500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
