// bp_bias model, written by bondpitch.build; do not edit
`timescale 1ns/1ps
module bp_bias (iovdd, iovss, vdd, vss, en, bias);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  input en;
  output bias;

`ifndef SYNTHESIS
  assign bias = en === 1'b1 ? 1'b1 : en === 1'b0 ? 1'b0 : 1'bx;
`endif
endmodule
