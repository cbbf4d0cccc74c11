# sdlclkp_2 CLK to GCLK into 1500 um of met3, driven by sdlclkp_2 through 500 um of met3, received by the CLK pin of dfxtp_4 with D = 0

[upstream]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
input_slew_ns = 0.4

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
cell = "sky130_fd_sc_hd__dfxtp_4"
pin = "CLK"
side_pins = { D = 0 }
