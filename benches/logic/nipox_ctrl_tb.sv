`timescale 1ns / 1ps

module nipox_ctrl_tb;

  localparam int STEP_NS = 20;
  localparam int SETTLE_NS = 15;
  localparam int RANDOM_STEPS = 400;

  logic en, pd;
  logic [4:0] trim;
  wire core_on, ref_on;
  wire [4:0] code;

  nipox_ctrl dut (.en(en), .pd(pd), .trim(trim), .core_on(core_on), .ref_on(ref_on), .code(code));

  // reference: a burst starts on an EN rising edge while PD is low, and ends when EN falls or PD rises
  logic burst;
  logic [4:0] held;

  initial burst = 1'b0;

  always @(posedge en) begin
    if (pd === 1'b0) begin
      burst = 1'b1;
      held = trim;
    end
  end

  always @(negedge en) burst = 1'b0;
  always @(posedge pd) burst = 1'b0;

  int failures = 0;
  int checks = 0;
  int bursts = 0;

  task automatic check(input string label);
    logic [4:0] code_expected;
    code_expected = burst ? held : trim;
    checks++;
    if (core_on !== burst || ref_on !== !pd || code !== code_expected) begin
      failures++;
      $display("mismatch at %0t ns (%s): en %b pd %b trim %0d, core_on %b ref_on %b code %0d, expected %b %b %0d",
               $time, label, en, pd, trim, core_on, ref_on, code, burst, !pd, code_expected);
    end
  endtask

  task automatic apply(input logic en_next, input logic pd_next, input logic [4:0] trim_next, input string label);
    en = en_next;
    pd = pd_next;
    trim = trim_next;
    #(SETTLE_NS);
    check(label);
    if (burst) bursts++;
    #(STEP_NS - SETTLE_NS);
  endtask

  int seed = 20240611;
  int pick;

  initial begin
    en = 1'b0;
    pd = 1'b1;
    trim = 5'd5;
    #(STEP_NS);

    // directed sequences of the pin table
    apply(0, 1, 5, "power-down");
    apply(1, 1, 5, "EN edge in power-down");
    apply(1, 1, 9, "TRIM in power-down");
    apply(0, 1, 9, "EN low in power-down");
    apply(0, 0, 9, "PD released with EN low");
    apply(1, 0, 9, "EN edge after release");
    apply(1, 0, 22, "TRIM during a burst");
    apply(0, 0, 22, "EN falls");
    apply(0, 0, 13, "TRIM between bursts");
    apply(1, 0, 13, "second burst");
    apply(1, 1, 13, "PD during a burst");
    apply(1, 0, 13, "PD released with EN high");
    apply(1, 0, 30, "TRIM while unarmed");
    apply(0, 0, 30, "EN low after release");
    apply(1, 0, 30, "burst after a fresh edge");
    apply(0, 0, 30, "EN falls");
    apply(0, 1, 30, "PD with EN low");
    apply(1, 1, 30, "EN rises in power-down");
    apply(1, 0, 0, "PD released with EN high again");
    apply(0, 0, 0, "EN falls");
    apply(0, 0, 31, "TRIM between bursts");
    apply(1, 0, 31, "burst at the top code");
    apply(0, 0, 31, "EN falls");

    // fixed-seed random walk, one input at a time so TRIM always leads EN by a whole step
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      pick = $unsigned($random(seed)) % 10;
      if (pick < 4) apply(!en, pd, trim, "random EN");
      else if (pick < 6) apply(en, !pd, trim, "random PD");
      else apply(en, pd, 5'($unsigned($random(seed))), "random TRIM");
    end

    $display("checks = %0d", checks);
    $display("bursts = %0d", bursts);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
