// cc_fill_2: fill; no logic.
`timescale 1ns/1ps
module cc_fill_2 ();
endmodule
