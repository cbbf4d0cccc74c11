# dlxbn_1 D to Q_N into 1500 um of met3, driven by dlclkp_1 through 50 um of li1, received by the CLK pin of dlclkp_4
# the large far-end load of D to Q_N: the longest met3 wire

[upstream]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
input_slew_ns = 0.05

[upstream.wire]
class = "resistive"
length_um = 50

[cell]
name = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }

[wire]
class = "capacitive"
length_um = 1500
segments = 16

[receiver]
cell = "sky130_fd_sc_hd__dlclkp_4"
pin = "CLK"
