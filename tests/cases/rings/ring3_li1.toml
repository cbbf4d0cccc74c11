# 3-stage ring of dlclkp_1, dlclkp_4 and dlxbn_1 through Q_N on li1

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "resistive", length_um = 200, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "resistive", length_um = 250, segments = 12 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "resistive", length_um = 150, segments = 8 }
