// ----------------------------------------------------------------------------
// hbuf_x4.v    two-stage 3.3 V buffer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module hbuf_x4 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
`endcelldefine
