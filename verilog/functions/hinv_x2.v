// ----------------------------------------------------------------------------
// hinv_x2.v    two-finger 3.3 V inverter
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hinv_x2 (A, Y);
  input A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
