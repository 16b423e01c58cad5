// bp_bias model testbench

`timescale 1ns/1ps
module bias_model_tb;
  reg en = 1'b0;
  wire iovdd, iovss, vdd, vss, bias;

  bp_bias dut (.iovdd(iovdd), .iovss(iovss), .vdd(vdd), .vss(vss), .en(en), .bias(bias));

  task check(input logic got, input logic want, input string what);
    if (got === want)
      $display("PASS %s", what);
    else
      $display("FAIL %s: got %b, want %b", what, got, want);
  endtask

  initial begin
    // powered down, then up
    #1 check(bias, 1'b0, "en low, bias 0");
    en = 1; #1 check(bias, 1'b1, "en high, bias 1");

    // unknown enable
    en = 1'bx; #1 check(bias, 1'bx, "en x, bias x");
    en = 1'bz; #1 check(bias, 1'bx, "en z, bias x");

    // down and up again
    en = 0; #1 check(bias, 1'b0, "en low again, bias 0");
    en = 1; #1 check(bias, 1'b1, "en high again, bias 1");
    $display("bias_model_tb done");
    $finish;
  end
endmodule
