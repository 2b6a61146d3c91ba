`timescale 1ps / 1ps

// d_cosim keeps port order only for one input and one output vector
module nipox_ctrl_cosim (
    input  wire [6:0] pins,
    output wire [6:0] outputs
);

  nipox_ctrl dut (
      .en(pins[0]),
      .pd(pins[1]),
      .trim(pins[6:2]),
      .core_on(outputs[0]),
      .ref_on(outputs[1]),
      .code(outputs[6:2])
  );

endmodule
