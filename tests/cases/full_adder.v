// Behavioural full adder: what a designer would hand to Yosys/ABC to get a kit-cell full adder,
// the reference for our adder cells' area.
module full_adder (input a, input b, input ci, output s, output co);
  assign {co, s} = a + b + ci;
endmodule
