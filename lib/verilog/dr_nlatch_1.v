// dr_nlatch_1: written by etsdr 0.1.0 (etsdr char) from the typical Liberty etsdr_tt_025C_1v80.lib.
// The delays, setup and hold are that file's values at the datasheet's nominal point.
`timescale 1ns/1ps
`celldefine
module dr_nlatch_1 (D_T, D_F, CLK, Q_T, Q_F);
  input D_T, D_F, CLK;
  output Q_T, Q_F;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`endif
  reg notifier;
  reg q;

  // a pair at its spacer, or with both rails set, stores an unknown
  always @(posedge CLK) q <= ((D_T ^ D_F)) ? (D_T) : 1'bx;
  always @(notifier) q <= 1'bx;
  assign Q_T = q;
  assign Q_F = ~q;

  specify
    (posedge CLK => (Q_T : D_T)) = (0.5580, 0.1084);
    (posedge CLK => (Q_F : D_T)) = (0.5598, 0.1077);
    $setuphold(posedge CLK, posedge D_T, -0.4980, 0.5321, notifier);
    $setuphold(posedge CLK, negedge D_T, -0.4993, 0.5302, notifier);
    $setuphold(posedge CLK, posedge D_F, -0.4993, 0.5302, notifier);
    $setuphold(posedge CLK, negedge D_F, -0.4980, 0.5321, notifier);
  endspecify
endmodule
`endcelldefine
