// Cell for cell the same logic as circuits/nipox_ctrl.spice, so that the routed block is the
// one that the macro benches simulate. The flow must not resize or buffer these instances.
module nipox_ctrl (
    input  wire       en,
    input  wire       pd,
    input  wire [4:0] trim,
    output wire       core_on,
    output wire       ref_on,
    output wire [4:0] code
);

  wire armed;
  wire core_on_b;

  // power-down decode
  sky130_fd_sc_hd__inv_2 xref_on (.A(pd), .Y(ref_on));

  // arming latch
  sky130_fd_sc_hd__dlrtn_1 xarmed (.D(1'b1), .GATE_N(en), .RESET_B(ref_on), .Q(armed));

  // core enable
  sky130_fd_sc_hd__nand2_8 xcore_on_b (.A(en), .B(armed), .Y(core_on_b));
  sky130_fd_sc_hd__clkinv_16 xcore_on (.A(core_on_b), .Y(core_on));

  // code latch
  sky130_fd_sc_hd__dlxtn_1 xcode0 (.D(trim[0]), .GATE_N(core_on), .Q(code[0]));
  sky130_fd_sc_hd__dlxtn_1 xcode1 (.D(trim[1]), .GATE_N(core_on), .Q(code[1]));
  sky130_fd_sc_hd__dlxtn_1 xcode2 (.D(trim[2]), .GATE_N(core_on), .Q(code[2]));
  sky130_fd_sc_hd__dlxtn_1 xcode3 (.D(trim[3]), .GATE_N(core_on), .Q(code[3]));
  sky130_fd_sc_hd__dlxtn_1 xcode4 (.D(trim[4]), .GATE_N(core_on), .Q(code[4]));

endmodule
