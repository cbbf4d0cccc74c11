# dlclkp_4 CLK to GCLK into 1500 um of met1, driven by dlclkp_4 through 1500 um of met3, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.01

[upstream.wire]
class = "capacitive"
length_um = 1500

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "intermediate"
length_um = 1500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
