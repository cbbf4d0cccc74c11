# dlclkp_4 CLK to GCLK into 1500 um of met3, driven by dlclkp_1 through 700 um of met1, received by the CLK pin of dlclkp_4

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "intermediate"
length_um = 700

[cell]
name = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }

[wire]
class = "capacitive"
length_um = 1500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
