// cc_buf_1: buffer.
`timescale 1ns/1ps
module cc_buf_1 (input A, output Y);
  assign Y = A;
endmodule
