`timescale 1ns / 1ps

module ctrl_tb;

  localparam real WR_PERIOD_NS = 20.0;
  localparam real F0_TOLERANCE = 0.025;
  localparam real Q_TOLERANCE = 0.025;
  localparam real MODEL_STEP_NS = 1000.0;
  localparam real VIN_V = 0.01;

  logic       wr = 0, rst_n;
  logic [4:0] f0_code = 0;
  logic [1:0] q_code = 0;
  logic       power_down = 0, all_pass = 0;
  logic [4:0] f;
  logic [3:1] t;
  logic       pd, ap_on;

  real vin = 0.0, temp_c = 27.0;
  real lp, bp, hp, notch, ap, f0_hz, q;

  biquad_ctrl dut (.*);

  biquad_model model (.vin, .f, .t, .pd, .ap_on, .temp_c, .lp, .bp, .hp, .notch, .ap, .f0_hz, .q);

  int failures = 0;
  int seed = 7;
  logic [4:0] f_expected = 5'd16;
  logic [1:0] q_expected = 2'd1;
  logic       pd_expected = 0, all_pass_expected = 0;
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

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // the all-pass path is never powered in power-down
  task automatic check_registers(input string when);
    logic ap_on_expected;
    ap_on_expected = all_pass_expected & ~pd_expected;
    if (f !== f_expected || t !== thermometer(q_expected) || pd !== pd_expected || ap_on !== ap_on_expected)
      fail($sformatf("%s: f = %b t = %b pd = %b ap_on = %b, expected f = %b t = %b pd = %b ap_on = %b", when, f, t,
                     pd, ap_on, f_expected, thermometer(q_expected), pd_expected, ap_on_expected));
  endtask

  // The model takes up new codes at its next time step. In power-down every output reads agnd;
  // with the all-pass off only ap does, and vin keeps the others away from it.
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
    if (pd_expected && (lp != 0 || bp != 0 || hp != 0 || notch != 0 || ap != 0))
      fail($sformatf("%s: model outputs off agnd in power-down (lp %g bp %g hp %g notch %g ap %g)", when, lp, bp,
                     hp, notch, ap));
    if (!pd_expected && (notch == 0 || (ap != 0) != all_pass_expected))
      fail($sformatf("%s: model notch %g ap %g with the all-pass %s", when, notch, ap,
                     all_pass_expected ? "on" : "off"));
  endtask

  task automatic check(input string when);
    check_registers(when);
    check_model(when);
  endtask

  task automatic write(input logic [4:0] code, input logic [1:0] setting, input logic down, input logic allpass,
                       input real period_ns);
    f0_code = code;
    q_code = setting;
    power_down = down;
    all_pass = allpass;
    #(period_ns / 2) wr = 1;
    if (rst_n) begin
      f_expected = code;
      q_expected = setting;
      pd_expected = down;
      all_pass_expected = allpass;
    end
    #(period_ns / 2) wr = 0;
  endtask

  initial begin
    // reset asserted after power-up, with the input away from agnd
    vin = VIN_V;
    #10 rst_n = 0;
    #(2 * MODEL_STEP_NS);
    f0_at_16 = f0_hz;
    q_at_1 = q;
    check("in reset");
    rst_n = 1;
    #50 check("after reset");

    // every code at every q setting in each of the four modes, one write each at the slowest host rate
    for (int mode = 0; mode < 4; mode++)
      for (int setting = 0; setting < 4; setting++)
        for (int code = 0; code < 32; code++) begin
          write(code[4:0], setting[1:0], mode[1], mode[0], 1000.0);
          check($sformatf("write of code %0d, q %0d, power_down %0d, all_pass %0d", code, setting, mode[1],
                          mode[0]));
        end

    // a wake-up starts both states from agnd, so lp is still near it two model steps later
    write(5'd16, 2'd1, 1'b1, 1'b1, 1000.0);
    #(20 * MODEL_STEP_NS);
    write(5'd16, 2'd1, 1'b0, 1'b1, 1000.0);
    check("wake-up");
    if (magnitude(lp) > 0.01 * VIN_V)
      fail($sformatf("lp %g V just after wake-up, expected near agnd", lp));

    // back-to-back writes at the 20 ns minimum period, checked after each
    repeat (200) begin
      write(5'($unsigned($random(seed)) % 32), 2'($unsigned($random(seed)) % 4), 1'($random(seed)),
            1'($random(seed)), WR_PERIOD_NS);
      check_registers("back-to-back write");
    end
    check_model("back-to-back writes");

    // unknown data without a strobe leave the registers alone
    f0_code = 'x;
    q_code = 'x;
    power_down = 1'bx;
    all_pass = 1'bx;
    #100 check("unknown inputs without a write");

    // a write during reset is ignored and reset returns code 16, q = 1, running, all-pass off
    rst_n = 0;
    f_expected = 5'd16;
    q_expected = 2'd1;
    pd_expected = 0;
    all_pass_expected = 0;
    #5 check_registers("reset asserted");
    write(5'd3, 2'd3, 1'b1, 1'b1, WR_PERIOD_NS);
    check_registers("write during reset");
    write(5'bx, 2'bx, 1'bx, 1'bx, WR_PERIOD_NS);
    check_registers("write of unknown data during reset");
    rst_n = 1;
    #50 check("reset released");

    // a dc input reaches lp at unity gain
    #20_000_000;
    if (lp < 0.0099 || lp > 0.0101)
      fail($sformatf("lp settles at %.5f V for a 10 mV input", lp));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
