// cc_buf_2: buffer.
`timescale 1ns/1ps
module cc_buf_2 (input A, output Y);
  assign Y = A;
endmodule
