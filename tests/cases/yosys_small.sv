// Port header for the hand-written netlist yosys_small.json

module yosys_small (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] sel,
    output logic [2:0] level,
    output logic       q
);
endmodule
