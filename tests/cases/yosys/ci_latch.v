// CI latch for the Yosys mapping check

// The CI sample at tt holds no flip-flop, so its design is the transparent-low latch
// of ci_design.v alone, Yosys's own cell read with read_verilog -icells.
module ci_latch (
    input gate_n,
    input latch_d,
    output latch_q
);

    \$_DLATCH_N_ latch (.E(gate_n), .D(latch_d), .Q(latch_q));

endmodule
