# dlclkp_1 CLK to GCLK into 500 um of met3, driven by sdlclkp_2 through 800 um of met3, received by the CLK pin of dfrtp_2 with D = 0

[upstream]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
input_slew_ns = 0.6

[upstream.wire]
class = "capacitive"
length_um = 800

[cell]
name = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "capacitive"
length_um = 500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfrtp_2"
pin = "CLK"
side_pins = { D = 0, RESET_B = 1 }
