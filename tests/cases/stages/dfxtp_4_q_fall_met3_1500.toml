# dfxtp_4 CLK to Q with D = 0, so Q falls at the rising CLK edge, into 1500 um of met3, driven by dlclkp_1 through 50 um of li1, received by the CLK pin of dlclkp_4
# the large far-end load of dfxtp_4: the longest met3 wire

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "resistive"
length_um = 50

[cell]
name = "sky130_fd_sc_hd__dfxtp_4"
arc = "CLK_to_Q"
side_pins = { D = 0 }

[wire]
class = "capacitive"
length_um = 1500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
