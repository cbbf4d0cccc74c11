# dlclkp_1 CLK to GCLK into 300 um of li1, driven by sdlclkp_2 through 100 um of li1, received by the CLK pin of dfxtp_4 with D = 0

[upstream]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
input_slew_ns = 0.15

[upstream.wire]
class = "resistive"
length_um = 100

[cell]
name = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dfxtp_4"
pin = "CLK"
side_pins = { D = 0 }
