# sdlclkp_2 CLK to GCLK into 300 um of met1, driven by dlxbn_1 through 200 um of li1, received by the CLK pin of dfrtp_2 with D = 0

[upstream]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
input_slew_ns = 0.5

[upstream.wire]
class = "resistive"
length_um = 200

[cell]
name = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }

[wire]
class = "intermediate"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfrtp_2"
pin = "CLK"
side_pins = { D = 0, RESET_B = 1 }
