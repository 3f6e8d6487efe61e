// cc_tielo: constant 0.
`timescale 1ns/1ps
module cc_tielo (output L);
  assign L = 1'b0;
endmodule
