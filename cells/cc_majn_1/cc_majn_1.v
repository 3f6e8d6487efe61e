// cc_majn_1: capacitive majority-not with reset.
// R high holds the summing node at 0 (Y = 1). The cell evaluates Y = ~MAJ(A, B, C) only after a
// reset that ended with A = B = C = 0 (the capacitors store the inputs' change from that state);
// otherwise, or before any reset, Y is unknown. X holds its charge for a limited time after the
// reset (see docs/reports/majn.md); the model does not time out.
`timescale 1ns/1ps
module cc_majn_1 (input A, input B, input C, input R, output Y);
  reg armed = 1'b0;
  always @(negedge R) armed = ~(A | B | C);
  assign Y = R ? 1'b1 : (armed ? ~((A & B) | (B & C) | (A & C)) : 1'bx);
endmodule
