// bp_lvds_tx model testbench

`timescale 1ns/1ps
module tx_model_tb;
  reg en = 1'b0;
  reg c2p = 1'b0;
  wire iovdd, iovss, vdd, vss, bias, padp, padn;

  bp_lvds_tx dut (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss), .padp(padp), .padn(padn), .c2p(c2p),
                  .en(en), .bias(bias));

  task check(input logic got, input logic want, input string what);
    if (got === want)
      $display("PASS %s", what);
    else
      $display("FAIL %s: got %b, want %b", what, got, want);
  endtask

  initial begin
    // standby, then both data states
    #1 check(padp, 1'bz, "en low, padp z");
    check(padn, 1'bz, "en low, padn z");
    en = 1; #1 check(padp, 1'b0, "c2p low, padp 0");
    check(padn, 1'b1, "c2p low, padn 1");
    c2p = 1; #1 check(padp, 1'b1, "c2p high, padp 1");
    check(padn, 1'b0, "c2p high, padn 0");

    // unknown enable
    en = 1'bx; #1 check(padp, 1'bx, "en x, padp x");
    check(padn, 1'bx, "en x, padn x");

    // standby again with c2p high
    en = 0; #1 check(padp, 1'bz, "en low again, padp z");
    check(padn, 1'bz, "en low again, padn z");
    $display("tx_model_tb done");
    $finish;
  end
endmodule
