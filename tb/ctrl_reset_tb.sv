`timescale 1ns / 1ps

module ctrl_reset_tb;

  logic       wr, rst_n;
  logic [4:0] f0_code;
  logic [1:0] q_code;
  logic       power_down, all_pass;
  logic [4:0] f;
  logic [3:1] t;
  logic       pd, ap_on;

  biquad_ctrl dut (.*);

  int unknown = 0;

  task automatic count_unknown(input string when);
    for (int i = 0; i < 5; i++)
      if ($isunknown(f[i])) begin
        unknown++;
        $display("unknown: f[%0d] %s", i, when);
      end
    for (int i = 1; i <= 3; i++)
      if ($isunknown(t[i])) begin
        unknown++;
        $display("unknown: t[%0d] %s", i, when);
      end
    if ($isunknown(pd)) begin
      unknown++;
      $display("unknown: pd %s", when);
    end
    if ($isunknown(ap_on)) begin
      unknown++;
      $display("unknown: ap_on %s", when);
    end
  endtask

  initial begin
    // power-up: every input unknown, then reset asserted alone
    wr = 1'bx;
    rst_n = 1'bx;
    f0_code = 'x;
    q_code = 'x;
    power_down = 1'bx;
    all_pass = 1'bx;
    #10 rst_n = 0;
    #10 count_unknown("with reset asserted");

    // strobes and unknown data during reset change nothing
    wr = 0;
    #10 wr = 1;
    #10 wr = 0;
    #10 count_unknown("after a write during reset");

    rst_n = 1;
    #10 count_unknown("after reset released");

    $display("x_after_reset = %0d", unknown);
    $finish;
  end

endmodule
