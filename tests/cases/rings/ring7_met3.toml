# 7-stage ring of every ring-capable arc on met3, three of its stages inverting

[[stage]]
cell = "sky130_fd_sc_hd__sdlclkp_2"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1, SCE = 0 }
wire = { class = "capacitive", length_um = 700, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_1"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "capacitive", length_um = 500, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "capacitive", length_um = 900, segments = 12 }

[[stage]]
cell = "sky130_fd_sc_hd__dlclkp_4"
arc = "CLK_to_GCLK"
side_pins = { GATE = 1 }
wire = { class = "capacitive", length_um = 1500, segments = 16 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q"
side_pins = { GATE_N = 0 }
wire = { class = "capacitive", length_um = 600, segments = 8 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "capacitive", length_um = 1100, segments = 12 }

[[stage]]
cell = "sky130_fd_sc_hd__dlxbn_1"
arc = "D_to_Q_N"
side_pins = { GATE_N = 0 }
wire = { class = "capacitive", length_um = 800, segments = 8 }
