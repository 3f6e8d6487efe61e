// cc_fa_maj16_1: full adder with a capacitive majority carry (A Low Power Area Efficient Design for 1-bit Full Adder Cell,
// section II.A), with reset.
// R high holds the summing node at 0: CO = 0, and S = the mux output with CO = 0, COb = 1, that is
// S = OR.NAND of the inputs. The cell adds only after a reset that ended with A = B = CI = 0 (as
// cc_majn_1: the capacitors store the inputs' change from that state); otherwise, or before any
// reset, CO and S are unknown. The model does not time out (hold time: docs/reports/majn.md).
`timescale 1ns/1ps
module cc_fa_maj16_1 (input A, input B, input CI, input R, output CO, output S);
  reg armed = 1'b0;
  always @(negedge R) armed = ~(A | B | CI);
  wire sel = (A | B | CI) & ~(A & B & CI);
  assign CO = R ? 1'b0 : (armed ? ((A & B) | (CI & (A | B))) : 1'bx);
  assign S = R ? sel : (armed ? A ^ B ^ CI : 1'bx);
endmodule
