// cc_buf_4: buffer.
`timescale 1ns/1ps
module cc_buf_4 (input A, output Y);
  assign Y = A;
endmodule
