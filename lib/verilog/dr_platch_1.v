// dr_platch_1: written by etsdr 0.1.0 (etsdr char) from the typical Liberty etsdr_tt_025C_1v80.lib.
// The delays, setup and hold are that file's values at the datasheet's nominal point.
`timescale 1ns/1ps
`celldefine
module dr_platch_1 (D_T, D_F, CLK, Q_T, Q_F);
  input D_T, D_F, CLK;
  output Q_T, Q_F;
`ifdef USE_POWER_PINS
  inout VPWR, VGND;
`endif
  reg notifier;
  reg q;

  // a pair at its spacer, or with both rails set, stores an unknown
  always @(negedge CLK) q <= ((D_T ^ D_F)) ? (D_T) : 1'bx;
  always @(notifier) q <= 1'bx;
  assign Q_T = q;
  assign Q_F = ~q;

  specify
    (negedge CLK => (Q_T : D_T)) = (0.2508, 0.8245);
    (negedge CLK => (Q_F : D_T)) = (0.2516, 0.8250);
    $setuphold(negedge CLK, posedge D_T, -0.7017, 0.7922, notifier);
    $setuphold(negedge CLK, negedge D_T, -0.7033, 0.7922, notifier);
    $setuphold(negedge CLK, posedge D_F, -0.7033, 0.7922, notifier);
    $setuphold(negedge CLK, negedge D_F, -0.7017, 0.7922, notifier);
  endspecify
endmodule
`endcelldefine
