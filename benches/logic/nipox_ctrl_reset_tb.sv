`timescale 1ns / 1ps

module nipox_ctrl_reset_tb;

  localparam int SETTLE_NS = 15;

  // three copies start unknown and see PD with EN unknown, low and high
  logic [2:0] en;
  logic pd;
  logic [4:0] trim;
  wire [2:0] core_on, ref_on;
  wire [4:0] code[3];

  for (genvar copy = 0; copy < 3; copy++) begin : copies
    nipox_ctrl dut (.en(en[copy]), .pd(pd), .trim(trim), .core_on(core_on[copy]), .ref_on(ref_on[copy]), .code(code[copy]));
  end

  int failures = 0;
  int checks = 0;

  task automatic check_known(input string label);
    for (int copy = 0; copy < 3; copy++) begin
      logic [6:0] outputs;
      outputs = {core_on[copy], ref_on[copy], code[copy]};
      for (int bit_index = 0; bit_index < 7; bit_index++) begin
        checks++;
        if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
          failures++;
          $display("unknown output at %0t ns (%s): copy %0d, en %b, core_on %b ref_on %b code %b",
                   $time, label, copy, en[copy], core_on[copy], ref_on[copy], code[copy]);
          break;
        end
      end
    end
  endtask

  initial begin
    en = 3'bxxx;
    pd = 1'bx;
    trim = 5'bxxxxx;
    #(SETTLE_NS);

    en = 3'b10x;
    trim = 5'd19;
    pd = 1'b1;
    #(SETTLE_NS);
    check_known("PD asserted");
    if (core_on !== 3'b000 || ref_on !== 3'b000) begin
      failures++;
      $display("core_on %b ref_on %b in power-down", core_on, ref_on);
    end

    // release and one burst, so a latch left unknown would show
    en = 3'b000;
    #(SETTLE_NS);
    pd = 1'b0;
    #(SETTLE_NS);
    check_known("PD released");
    en = 3'b111;
    #(SETTLE_NS);
    check_known("burst");
    if (core_on !== 3'b111) begin
      failures++;
      $display("core_on %b after a fresh EN edge", core_on);
    end

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
