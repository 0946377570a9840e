`timescale 1ns / 1ps

module ctrl_tb;

  localparam real WR_PERIOD_NS = 20.0;
  localparam real F0_TOLERANCE = 0.025;
  localparam real Q_TOLERANCE = 0.025;
  localparam real MODEL_STEP_NS = 1000.0;

  logic       wr = 0, rst_n;
  logic [4:0] f0_code = 0;
  logic [1:0] q_code = 0;
  logic [4:0] f;
  logic [3:1] t;

  real vin = 0.0, temp_c = 27.0;
  real lp, bp, hp, notch, f0_hz, q;

  biquad_ctrl dut (.*);

  biquad_model model (.vin, .f, .t, .temp_c, .lp, .bp, .hp, .notch, .f0_hz, .q);

  int failures = 0;
  int seed = 7;
  logic [4:0] f_expected = 5'd16;
  logic [1:0] q_expected = 2'd1;
  real f0_at_16, q_at_1;

  function automatic logic [3:1] thermometer(input logic [1:0] setting);
    case (setting)
      2'd0:    return 3'b111;
      2'd1:    return 3'b011;
      2'd2:    return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  // q follows 15 / k for k = 21, 15, 10, 6
  function automatic real q_ratio(input logic [1:0] setting);
    case (setting)
      2'd0:    return 15.0 / 21.0;
      2'd1:    return 1.0;
      2'd2:    return 1.5;
      default: return 2.5;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d ns: %s", $time, what);
  endtask

  task automatic check_registers(input string when);
    if (f !== f_expected || t !== thermometer(q_expected))
      fail($sformatf("%s: f = %b t = %b, expected f = %b t = %b", when, f, t, f_expected,
                     thermometer(q_expected)));
  endtask

  // the model takes up new codes at its next time step
  task automatic check_model(input string when);
    real f0_wanted, q_wanted;
    #(2 * MODEL_STEP_NS);
    f0_wanted = f0_at_16 * (16.0 + f_expected) / 32.0;
    q_wanted = q_at_1 * q_ratio(q_expected);
    if (f0_hz < f0_wanted * (1 - F0_TOLERANCE) || f0_hz > f0_wanted * (1 + F0_TOLERANCE))
      fail($sformatf("%s: model f0 %.1f Hz at code %0d, expected %.1f Hz", when, f0_hz, f_expected,
                     f0_wanted));
    if (q < q_wanted * (1 - Q_TOLERANCE) || q > q_wanted * (1 + Q_TOLERANCE))
      fail($sformatf("%s: model q %.3f at q code %0d, expected %.3f", when, q, q_expected, q_wanted));
  endtask

  task automatic check(input string when);
    check_registers(when);
    check_model(when);
  endtask

  task automatic write(input logic [4:0] code, input logic [1:0] setting, input real period_ns);
    f0_code = code;
    q_code = setting;
    #(period_ns / 2) wr = 1;
    if (rst_n) begin
      f_expected = code;
      q_expected = setting;
    end
    #(period_ns / 2) wr = 0;
  endtask

  initial begin
    // reset asserted after power-up
    #10 rst_n = 0;
    #(2 * MODEL_STEP_NS);
    f0_at_16 = f0_hz;
    q_at_1 = q;
    check("in reset");
    rst_n = 1;
    #50 check("after reset");

    // every code at every q setting, one write each at the slowest host rate
    for (int setting = 0; setting < 4; setting++)
      for (int code = 0; code < 32; code++) begin
        write(code[4:0], setting[1:0], 1000.0);
        check($sformatf("write of code %0d, q %0d", code, setting));
      end

    // back-to-back writes at the 20 ns minimum period, checked after each
    repeat (200) begin
      write(5'($unsigned($random(seed)) % 32), 2'($unsigned($random(seed)) % 4), WR_PERIOD_NS);
      check_registers("back-to-back write");
    end
    check_model("back-to-back writes");

    // a write during reset is ignored and reset returns code 16, q = 1
    rst_n = 0;
    f_expected = 5'd16;
    q_expected = 2'd1;
    #5 check_registers("reset asserted");
    write(5'd3, 2'd3, WR_PERIOD_NS);
    check_registers("write during reset");
    rst_n = 1;
    #50 check("reset released");

    // a dc step reaches lp at unity gain
    vin = 0.01;
    #20_000_000;
    if (lp < 0.0099 || lp > 0.0101)
      fail($sformatf("lp settles at %.5f V for a 10 mV step", lp));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
