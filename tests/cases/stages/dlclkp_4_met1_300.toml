# dlclkp_4 CLK to GCLK into 300 um of met1, driven by dlclkp_4 through 250 um of li1, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.2

[upstream.wire]
class = "resistive"
length_um = 250

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "intermediate"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
