// cc_fa_mxc_1: full adder, Sum from an XOR/XNOR pair and a transmission-gate mux, carry from the
// capacitive MAJ-not of A, B, CI with reset (as cc_majn_1).
// S = A ^ B ^ CI at all times. R high holds the summing node at 0 (CO = 0). CO = MAJ(A, B, CI) only
// after a reset that ended with A = B = CI = 0 (the capacitors store the inputs' change from that
// state); otherwise, or before any reset, CO is unknown. The summing node holds its charge for a
// limited time after the reset (docs/reports/majn.md); the model does not time out.
`timescale 1ns/1ps
module cc_fa_mxc_1 (input A, input B, input CI, input R, output CO, output S);
  reg armed = 1'b0;
  always @(negedge R) armed = ~(A | B | CI);
  assign S = A ^ B ^ CI;
  assign CO = R ? 1'b0 : (armed ? ((A & B) | (B & CI) | (A & CI)) : 1'bx);
endmodule
