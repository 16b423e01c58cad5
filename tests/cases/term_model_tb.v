// bp_term model testbench

`timescale 1ns/1ps
module term_model_tb;
  reg en = 1'b0;
  reg drive_p = 1'b0, drive_n = 1'b0;
  reg value_p = 1'b0, value_n = 1'b0;
  wire padp = drive_p ? value_p : 1'bz;
  wire padn = drive_n ? value_n : 1'bz;
  wire iovdd, iovss, vdd, vss, bias;

  bp_term dut (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss), .padp(padp), .padn(padn), .en(en),
               .bias(bias));

  task check(input logic got, input logic want, input string what);
    if (got === want)
      $display("PASS %s", what);
    else
      $display("FAIL %s: got %b, want %b", what, got, want);
  endtask

  initial begin
    // off, padp driven
    drive_p = 1; value_p = 1; #1 check(padn, 1'bz, "en low, padp 1, padn floats");
    value_p = 0; #1 check(padn, 1'bz, "en low, padp 0, padn floats");
    en = 1'bx; #1 check(padn, 1'bz, "en x, padn floats");
    en = 1'bz; #1 check(padn, 1'bz, "en z, padn floats");

    // on, padp driven
    en = 1; value_p = 1; #1 check(padn, 1'b1, "en high, padn follows 1");
    value_p = 0; #1 check(padn, 1'b0, "en high, padn follows 0");

    // on, padn driven
    drive_p = 0; drive_n = 1; value_n = 1; #1 check(padp, 1'b1, "en high, padp follows 1");
    value_n = 0; #1 check(padp, 1'b0, "en high, padp follows 0");

    // off again
    en = 0; value_n = 1; #1 check(padp, 1'bz, "en low again, padp floats");
    drive_n = 0; #1 check(padn, 1'bz, "en low, nothing driven, padn floats");
    $display("term_model_tb done");
    $finish;
  end
endmodule
