// cc_fill_8: fill; no logic.
`timescale 1ns/1ps
module cc_fill_8 ();
endmodule
