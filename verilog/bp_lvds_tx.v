// bp_lvds_tx model, written by bondpitch.build; do not edit
`timescale 1ns/1ps
module bp_lvds_tx (iovdd, iovss, vdd, vss, padp, padn, c2p, en, bias);
  inout iovdd;
  inout iovss;
  inout vdd;
  inout vss;
  output padp;
  output padn;
  input c2p;
  input en;
  input bias;

`ifndef SYNTHESIS
  assign padp = en === 1'b1 ? c2p : en === 1'b0 ? 1'bz : 1'bx;
  assign padn = en === 1'b1 ? ~c2p : en === 1'b0 ? 1'bz : 1'bx;
`endif
endmodule
