# 5-stage ring of dlclkp_1, sdlclkp_2, dlxbn_1 through Q and Q_N, and dlclkp_4 on met1

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "intermediate", length_um = 800, segments = 12 }

[[stage]]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }
wire = { class = "intermediate", length_um = 600, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }
wire = { class = "intermediate", length_um = 1000, segments = 16 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "intermediate", length_um = 400, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "intermediate", length_um = 1200, segments = 16 }
