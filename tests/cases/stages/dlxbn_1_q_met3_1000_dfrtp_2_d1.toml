# dlxbn_1 D to Q into 1000 um of met3, driven by sdlclkp_2 through 500 um of met1, received by the CLK pin of dfrtp_2 with D = 1

[upstream]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
input_slew_ns = 0.08

[upstream.wire]
class = "intermediate"
length_um = 500

[cell]
name = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }

[wire]
class = "capacitive"
length_um = 1000
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfrtp_2"
pin = "CLK"
side_pins = { D = 1, RESET_B = 1 }
