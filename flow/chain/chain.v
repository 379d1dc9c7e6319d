// ----------------------------------------------------------------------------
// chain.v    16-bit shift register of scarpad_hv row cells, out through odrv
// ----------------------------------------------------------------------------

module chain (clk, din, pad, spare);
  input  clk;
  input  din;
  output pad;
  output spare;

  wire        clk_buffered;
  wire        din_inverted;
  wire [15:0] stage;
  wire        tie_high;
  wire        tie_low;

  // clock and data input
  hbuf_x4 clock_buffer (.A(clk), .X(clk_buffered));
  hinv_x2 data_inverter (.A(din), .Y(din_inverted));

  // shift register
  hdff_x1 stage_0 (.CLK(clk_buffered), .D(din_inverted), .Q(stage[0]));
  hdff_x1 stage_1 (.CLK(clk_buffered), .D(stage[0]), .Q(stage[1]));
  hdff_x1 stage_2 (.CLK(clk_buffered), .D(stage[1]), .Q(stage[2]));
  hdff_x1 stage_3 (.CLK(clk_buffered), .D(stage[2]), .Q(stage[3]));
  hdff_x1 stage_4 (.CLK(clk_buffered), .D(stage[3]), .Q(stage[4]));
  hdff_x1 stage_5 (.CLK(clk_buffered), .D(stage[4]), .Q(stage[5]));
  hdff_x1 stage_6 (.CLK(clk_buffered), .D(stage[5]), .Q(stage[6]));
  hdff_x1 stage_7 (.CLK(clk_buffered), .D(stage[6]), .Q(stage[7]));
  hdff_x1 stage_8 (.CLK(clk_buffered), .D(stage[7]), .Q(stage[8]));
  hdff_x1 stage_9 (.CLK(clk_buffered), .D(stage[8]), .Q(stage[9]));
  hdff_x1 stage_10 (.CLK(clk_buffered), .D(stage[9]), .Q(stage[10]));
  hdff_x1 stage_11 (.CLK(clk_buffered), .D(stage[10]), .Q(stage[11]));
  hdff_x1 stage_12 (.CLK(clk_buffered), .D(stage[11]), .Q(stage[12]));
  hdff_x1 stage_13 (.CLK(clk_buffered), .D(stage[12]), .Q(stage[13]));
  hdff_x1 stage_14 (.CLK(clk_buffered), .D(stage[13]), .Q(stage[14]));
  hdff_x1 stage_15 (.CLK(clk_buffered), .D(stage[14]), .Q(stage[15]));

  // A spare inverter with its input tied low.  Its output leaves on a port
  // so that the flow keeps it.
  htie tie (.HI(tie_high), .LO(tie_low));
  hinv_x2 spare_inverter (.A(tie_low), .Y(spare));

  // output driver, always enabled, fixed among the rows by the flow
  odrv_dmin driver (.A(stage[15]), .OE(tie_high), .PAD(pad));
endmodule
