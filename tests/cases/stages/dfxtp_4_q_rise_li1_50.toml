# dfxtp_4 CLK to Q with D = 1, so Q rises at the rising CLK edge, into 50 um of li1, driven by dlclkp_4 through 100 um of li1, received by the CLK pin of dlclkp_1
# the small far-end load of dfxtp_4: the shortest li1 wire into a CLK pin

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "resistive"
length_um = 100

[cell]
name = "sky130_fd_sc_hd__dfxtp_4"
arc = "CLK_to_Q"
side_pins = { D = 1 }

[wire]
class = "resistive"
length_um = 50
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_1"
pin = "CLK"
