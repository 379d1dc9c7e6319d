// ----------------------------------------------------------------------------
// hdff_x1.v    rising-edge D flip-flop without reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hdff_x1 (CLK, D, Q);
  input CLK;
  input D;
  output reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule
`endcelldefine
