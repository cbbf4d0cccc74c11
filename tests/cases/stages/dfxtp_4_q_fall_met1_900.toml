# dfxtp_4 CLK to Q with D = 0, so Q falls at the rising CLK edge, into 900 um of met1, clocked by dlclkp_1 through 600 um of met1, received by the D pin of dlxbn_1; the long clock wire slews the CLK stage's output far past the middle table's median

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.1

[upstream.wire]
class = "intermediate"
length_um = 600
segments = 10

[cell]
name = "sky130_fd_sc_hd__dfxtp_4"
arc = "CLK_to_Q"
side_pins = { D = 0 }

[wire]
class = "intermediate"
length_um = 900
segments = 12

[receiver]
cell = "sky130_fd_sc_hd__dlxbn_1"
pin = "D"
side_pins = { GATE_N = 0 }
