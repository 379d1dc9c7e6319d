// ----------------------------------------------------------------------------
// odrv_d1u.v    three-state 3.3 V output driver slice
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module odrv_d1u (A, OE, PAD);
  input A;
  input OE;
  output PAD;

  bufif1 (PAD, A, OE);
endmodule
`endcelldefine
