"""zarc: cell and wire characterisation for sky130_fd_sc_hd."""
