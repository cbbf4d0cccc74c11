# dfxtp_4 CLK to Q with D = 1, so Q rises at the rising CLK edge, into 300 um of li1, driven by dlclkp_1 through 200 um of li1, received by the D pin of dlxbn_1

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.1

[upstream.wire]
class = "resistive"
length_um = 200

[cell]
name = "sky130_fd_sc_hd__dfxtp_4"
arc = "CLK_to_Q"
side_pins = { D = 1 }

[wire]
class = "resistive"
length_um = 300
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlxbn_1"
pin = "D"
