// Counter test design for the cell-level netlist flow

module yosys_counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [5:0] count,
    output logic       phase,
    output logic       ready,
    output logic       enable_echo
);

    // count rising edges while enabled
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= '0;
        else if (enable)
            count <= count + 6'd1;

    // toggle on falling edges, set during reset
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            phase <= 1'b1;
        else
            phase <= ~phase;

    assign ready = 1'b1;
    assign enable_echo = enable;

endmodule
