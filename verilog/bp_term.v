// bp_term model, written by bondpitch.build; do not edit
`timescale 1ns/1ps
module bp_term (iovdd, iovss, vdd, vss, padp, padn, en, bias);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  inout padp;
  inout padn;
  input en;
  input bias;

`ifndef SYNTHESIS
  wire enabled = en === 1'b1;
  rtranif1 (padp, padn, enabled);
`endif
endmodule
