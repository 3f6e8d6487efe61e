// cc_fa_cpl_1: full adder (CPL with restoring inverters, dual rail, 28T).
`timescale 1ns/1ps
module cc_fa_cpl_1 (input A, input B, input CI, output CO, output S);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
