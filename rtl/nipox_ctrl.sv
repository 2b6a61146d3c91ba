module nipox_ctrl (
    input  logic       en,
    input  logic       pd,
    input  logic [4:0] trim,
    output logic       core_on,
    output logic       ref_on,
    output logic [4:0] code
);

  logic armed;
  logic core_on_b;

  // power-down decode
  assign ref_on = !pd;

  // arming latch
  // The latch is transparent while en is low and reset by pd, so a part whose
  // pd is released with en already high stays unarmed until en has been low.
  always_latch begin
    if (!ref_on) armed <= 1'b0;
    else if (!en) armed <= 1'b1;
  end

  // core enable
  assign core_on_b = !(en & armed);
  assign core_on = !core_on_b;

  // code latch
  always_latch begin
    if (!core_on) code <= trim;
  end

endmodule
