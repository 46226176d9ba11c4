// conv_ctrl for d_cosim
`timescale 1ns / 1ps

// One input and one output vector keep the port order that the bridges expect
module conv_ctrl_cosim (
    input  logic [5:0]  inputs,
    output logic [13:0] outputs
);

  conv_ctrl u_conv_ctrl (
      .clk_ref    (inputs[5]),
      .ring_clk   (inputs[4]),
      .run        (inputs[3]),
      .start_level(inputs[2]),
      .rst_n      (inputs[1]),
      .test       (inputs[0]),
      .fast       (outputs[13]),
      .clear      (outputs[12]),
      .count_ring (outputs[11:6]),
      .count_ref  (outputs[5:3]),
      .count_valid(outputs[2]),
      .done       (outputs[1]),
      .div        (outputs[0])
  );

endmodule
