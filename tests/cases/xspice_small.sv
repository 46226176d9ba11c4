// Small design for the XSPICE converter tests
module small (
    input  logic clk,
    input  logic rst_n,
    input  logic a,
    input  logic s,
    output logic y,
    output logic q
);
endmodule
