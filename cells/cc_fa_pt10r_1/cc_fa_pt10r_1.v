// cc_fa_pt10r_1: full adder (the 10T mux structure with transmission gates and restoring stages, 28T: every input drives gates only).
`timescale 1ns/1ps
module cc_fa_pt10r_1 (input A, input B, input CI, output CO, output S);
  assign S = A ^ B ^ CI;
  assign CO = (A & B) | (CI & (A | B));
endmodule
