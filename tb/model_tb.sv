`timescale 1ns / 1ps

// f0 and Q of the model from its own band-pass waveform, against its equations;
// TEMP_PORT = 0 leaves the model's temperature unconnected, which must stop it
module model_tb #(
  parameter bit TEMP_PORT = 1
);

  localparam real STEP_NS = 1000.0;
  localparam real STEP_V = 0.01;
  localparam int  RECORD = 20000;
  localparam real SETTLE_NS = 40e6;
  localparam real F0_TOLERANCE = 1e-3;
  localparam real Q_TOLERANCE = 2e-3;

  real        vin, temp_c, lp, bp, hp, notch, f0_hz, q;
  logic [4:0] f;
  logic [3:1] t;
  int         failures;

  if (TEMP_PORT) begin : connected
    biquad_model #(.STEP_NS(STEP_NS)) dut (
      .vin(vin), .f(f), .t(t), .temp_c(temp_c), .lp(lp), .bp(bp), .hp(hp), .notch(notch), .f0_hz(f0_hz), .q(q)
    );
  end else begin : unconnected
    biquad_model #(.STEP_NS(STEP_NS)) dut (
      .vin(vin), .f(f), .t(t), .lp(lp), .bp(bp), .hp(hp), .notch(notch), .f0_hz(f0_hz), .q(q)
    );
  end

  function automatic logic [3:1] thermometer(int qcode);
    case (qcode)
      0:       return 3'b111;
      1:       return 3'b011;
      2:       return 3'b001;
      default: return 3'b000;
    endcase
  endfunction

  real samples [0:RECORD-1];
  int  few_codes [0:2] = '{0, 16, 31};

  // Steps of bp present an input step are a damped sine of the poles alone: its zero crossings
  // give the ringing frequency, and its fall over half a period the decay rate.
  task automatic pole_figures(output real f0_measured, output real q_measured, output bit ok);
    real crossings [0:2];
    real half, middle, early, late, omega_ringing, sigma;
    int found;
    found = 0;
    ok = 0;
    f0_measured = 0;
    q_measured = 0;
    for (int n = 4; n < RECORD && found < 3; n++) begin
      real previous, present;
      previous = samples[n - 1] - samples[n - 2];
      present = samples[n] - samples[n - 1];
      if ((previous > 0) != (present > 0) && previous != present) begin
        crossings[found] = n - 1 + previous / (previous - present);
        found++;
      end
    end
    if (found < 3) return;
    half = crossings[1] - crossings[0];
    middle = (crossings[0] + crossings[1]) / 2;
    early = difference_at(middle);
    late = difference_at(middle + half);
    if (early == 0 || -late / early <= 0 || middle + half + 2 > RECORD) return;
    omega_ringing = 3.14159265358979 / (half * STEP_NS * 1e-9);
    sigma = -$ln(-late / early) / (half * STEP_NS * 1e-9);
    f0_measured = $sqrt(omega_ringing ** 2 + sigma ** 2) / (2 * 3.14159265358979);
    q_measured = $sqrt(omega_ringing ** 2 + sigma ** 2) / (2 * sigma);
    ok = 1;
  endtask

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic real difference_at(real position);
    int n;
    real fraction, left, right;
    n = int'($floor(position));
    fraction = position - n;
    left = samples[n] - samples[n - 1];
    right = samples[n + 1] - samples[n];
    return left + fraction * (right - left);
  endfunction

  task automatic run_case(int code, int qcode);
    real f0_measured, q_measured, lp_gain, hp_rest, notch_error;
    bit ok;
    f = code[4:0];
    t = thermometer(qcode);
    vin = 0;
    #(SETTLE_NS);

    // step and record, half a model step present each of its steps
    vin = STEP_V;
    for (int n = 0; n < RECORD; n++) begin
      #(STEP_NS);
      samples[n] = bp;
    end
    pole_figures(f0_measured, q_measured, ok);

    // settled outputs: unity low-pass, no high-pass, notch the sum of the two
    #(SETTLE_NS - RECORD * STEP_NS);
    lp_gain = lp / vin;
    hp_rest = hp / vin;
    notch_error = (notch - lp - hp) / vin;

    $display("model code %0d qcode %0d f0_hz %.6g q %.6g f0_meas %.6g q_meas %.6g lp_gain %.6f hp_rest %.3g",
             code, qcode, f0_hz, q, f0_measured, q_measured, lp_gain, hp_rest);
    if (!ok || magnitude(f0_measured / f0_hz - 1) > F0_TOLERANCE || magnitude(q_measured / q - 1) > Q_TOLERANCE
        || magnitude(lp_gain - 1) > 0.01 || magnitude(hp_rest) > 0.01 || magnitude(notch_error) > 1e-9) begin
      $display("FAIL code %0d qcode %0d: waveforms and equations disagree", code, qcode);
      failures++;
    end
  endtask

  initial begin
    int qcode;
    failures = 0;
    temp_c = 27;
    void'($value$plusargs("temp=%f", temp_c));
    qcode = 1;
    void'($value$plusargs("qcode=%d", qcode));
    f = 16;
    t = thermometer(1);
    vin = 0;

    // stay half a step off the model's steps
    #(STEP_NS / 2);

    // +equations: the equations' figures alone; +sweep: the 32 codes at +qcode; +unknown: four
    // unknown codes, each of which must warn once; else a few of each
    if ($test$plusargs("unknown")) begin
      f = 5'bx;
      #(3 * STEP_NS);
      f = 16;
      #(3 * STEP_NS);
      t = 3'b0x1;
      #(3 * STEP_NS);
      t = 3'bx11;
      #(3 * STEP_NS);
      t = thermometer(1);
      #(3 * STEP_NS);
      f = 5'b1x000;
      #(3 * STEP_NS);
    end else if ($test$plusargs("equations"))
      for (int setting = 0; setting < 4; setting++)
        for (int code = 0; code < 32; code++) begin
          f = code[4:0];
          t = thermometer(setting);
          #(2 * STEP_NS);
          $display("equations code %0d qcode %0d f0_hz %.6g q %.6g", code, setting, f0_hz, q);
        end
    else if ($test$plusargs("sweep"))
      for (int code = 0; code < 32; code++) run_case(code, qcode);
    else
      for (int setting = 0; setting < 4; setting++)
        foreach (few_codes[index]) run_case(few_codes[index], setting);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "model_tb: %0d failures", failures);
    $finish;
  end

endmodule
