# sdlclkp_2 CLK to GCLK into 800 um of met1, driven by dlclkp_4 through 300 um of met1, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.2

[upstream.wire]
class = "intermediate"
length_um = 300

[cell]
name = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }

[wire]
class = "intermediate"
length_um = 800
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
