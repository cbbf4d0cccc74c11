// CI design for the Yosys mapping check

// The design holds no combinational logic, as the CI library has no logic gate.
module ci_design (
    input clk,
    input gate_n,
    input en,
    input [3:0] d,
    input latch_d,
    input [3:0] enabled_d,
    output reg [3:0] q,
    output latch_q,
    output reg [3:0] enabled_q
);

    // register bank
    always @(posedge clk)
        q <= d;

    // transparent-low latch
    // Yosys's own latch cell, read with read_verilog -icells, since a latch written as a
    // process draws its "Latch inferred" warning.
    \$_DLATCH_N_ latch (.E(gate_n), .D(latch_d), .Q(latch_q));

    // enabled register
    // clockgate turns the enable into a clock gate that drives plain flip-flops
    always @(posedge clk)
        if (en)
            enabled_q <= enabled_d;

endmodule
