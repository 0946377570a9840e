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
  localparam real PI = 3.14159265358979;
  // The loop's excess phase lifts the poles' q above the current ratio that forms bp / q, by 1.9%
  // at q code 1 and 3.7% at q code 3 with the tt parameters, so the all-pass reads up to +0.64 dB at f0.
  localparam real ALLPASS_GAIN_DB = 1.0;
  localparam real ALLPASS_PHASE_DEG = 3.0;
  localparam real ALLPASS_SETTLE_NS = 15e6;
  localparam int  WAKE_RECORD = 3000;

  real        vin, temp_c, lp, bp, hp, notch, ap, f0_hz, q;
  logic [4:0] f;
  logic [3:1] t;
  logic       pd, ap_on;
  int         failures;

  if (TEMP_PORT) begin : connected
    biquad_model #(.STEP_NS(STEP_NS)) dut (
      .vin(vin), .f(f), .t(t), .pd(pd), .ap_on(ap_on), .temp_c(temp_c), .lp(lp), .bp(bp), .hp(hp), .notch(notch),
      .ap(ap), .f0_hz(f0_hz), .q(q)
    );
  end else begin : unconnected
    biquad_model #(.STEP_NS(STEP_NS)) dut (
      .vin(vin), .f(f), .t(t), .pd(pd), .ap_on(ap_on), .lp(lp), .bp(bp), .hp(hp), .notch(notch), .ap(ap),
      .f0_hz(f0_hz), .q(q)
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
    real f0_measured, q_measured, lp_gain, hp_rest, notch_error, ap_rest;
    bit ok;
    f = code[4:0];
    t = thermometer(qcode);
    vin = 0;
    #(SETTLE_NS);

    // step and record, half a model step present each of its steps; ap_on is low
    vin = STEP_V;
    ap_rest = 0;
    for (int n = 0; n < RECORD; n++) begin
      #(STEP_NS);
      samples[n] = bp;
      ap_rest = ap_rest + magnitude(ap);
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
        || magnitude(lp_gain - 1) > 0.01 || magnitude(hp_rest) > 0.01 || magnitude(notch_error) > 1e-9
        || ap_rest != 0) begin
      $display("FAIL code %0d qcode %0d: waveforms and equations disagree", code, qcode);
      failures++;
    end
  endtask

  // One tone at a time, its amplitude and phase at ap against vin from a single-bin dft over
  // whole periods. The all-pass is ideally (s^2 - s w0/q + w0^2) / (s^2 + s w0/q + w0^2): unity gain,
  // -180 degrees at f0.
  real ratios [0:4] = '{0.25, 0.5, 1.0, 2.0, 4.0};

  task automatic allpass_case(int qcode);
    f = 16;
    t = thermometer(qcode);
    ap_on = 1;
    vin = 0;
    #(2 * STEP_NS);
    foreach (ratios[index]) begin
      real frequency, omega, input_real, input_imag, output_real, output_imag, gain_db, phase_deg, expected;
      int periods, count, start;
      frequency = ratios[index] * f0_hz;
      omega = 2 * PI * frequency;
      periods = ratios[index] < 1 ? 4 : int'(4 * ratios[index]);
      count = int'(periods / (frequency * STEP_NS * 1e-9));
      start = int'(ALLPASS_SETTLE_NS / STEP_NS);
      input_real = 0;
      input_imag = 0;
      output_real = 0;
      output_imag = 0;

      // vin is set half a step ahead of the model step n that reads it
      for (int n = 0; n < start + count; n++) begin
        real phase;
        phase = omega * n * STEP_NS * 1e-9;
        vin = STEP_V * $sin(phase);
        #(STEP_NS);
        if (n >= start) begin
          input_real += vin * $cos(phase);
          input_imag -= vin * $sin(phase);
          output_real += ap * $cos(phase);
          output_imag -= ap * $sin(phase);
        end
      end
      gain_db = 10 * $log10((output_real ** 2 + output_imag ** 2) / (input_real ** 2 + input_imag ** 2));
      phase_deg = 180 / PI * $atan2(output_imag * input_real - output_real * input_imag,
                                    output_real * input_real + output_imag * input_imag);
      if (phase_deg > 0) phase_deg -= 360;
      $display("model allpass qcode %0d f0_hz %.6g ratio %.2f gain_db %.4f phase_deg %.2f", qcode, f0_hz,
               ratios[index], gain_db, phase_deg);
      expected = -2 * 180 / PI * $atan2(ratios[index] / q, 1 - ratios[index] ** 2);
      if (magnitude(gain_db) > ALLPASS_GAIN_DB || magnitude(phase_deg - expected) > ALLPASS_PHASE_DEG) begin
        $display("FAIL allpass qcode %0d at %.2f f0: gain or phase off the all-pass of the poles (%.2f degrees)",
                 qcode, ratios[index], expected);
        failures++;
      end
    end
    vin = 0;
    ap_on = 0;
  endtask

  // From the states of power-up, a step is recorded; the section is then driven off rest, powered
  // down while vin moves, and woken with the same step, which must repeat the first record exactly.
  real wake_bp [0:WAKE_RECORD-1];
  real wake_lp [0:WAKE_RECORD-1];

  task automatic powerdown_case(int qcode);
    real parked, wake_error;
    f = 16;
    t = thermometer(qcode);
    ap_on = 1;
    vin = STEP_V;
    for (int n = 0; n < WAKE_RECORD; n++) begin
      #(STEP_NS);
      wake_bp[n] = bp;
      wake_lp[n] = lp;
    end
    #(2e6);

    // ap_on is left high, which the model must override
    pd = 1;
    parked = 0;
    for (int n = 0; n < 5000; n++) begin
      vin = n < 4999 ? 2 * STEP_V * $sin(2 * PI * n / 700.0) : 0;
      #(STEP_NS);
      parked = parked + magnitude(lp) + magnitude(bp) + magnitude(hp) + magnitude(notch) + magnitude(ap);
    end

    pd = 0;
    vin = STEP_V;
    wake_error = 0;
    for (int n = 0; n < WAKE_RECORD; n++) begin
      #(STEP_NS);
      wake_error = wake_error + magnitude(bp - wake_bp[n]) + magnitude(lp - wake_lp[n]);
    end
    $display("model powerdown qcode %0d parked_v %.3g wake_error_v %.3g", qcode, parked, wake_error);
    if (parked != 0 || wake_error != 0) begin
      $display("FAIL powerdown qcode %0d: outputs not parked at agnd, or the wake-up not from agnd", qcode);
      failures++;
    end
    vin = 0;
    ap_on = 0;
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
    pd = 0;
    ap_on = 0;
    vin = 0;

    // stay half a step off the model's steps
    #(STEP_NS / 2);

    // +equations: the equations' figures alone; +sweep: the 32 codes at +qcode; +unknown: six
    // unknown codes, each of which must warn once; else a few of each, the all-pass and power-down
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
      f = 16;
      pd = 1'bx;
      #(3 * STEP_NS);
      pd = 0;
      ap_on = 1'bx;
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
    else begin
      // the power-down case first, while the states are still those of power-up
      powerdown_case(3);
      for (int setting = 0; setting < 4; setting++)
        foreach (few_codes[index]) run_case(few_codes[index], setting);
      for (int setting = 0; setting < 4; setting++) allpass_case(setting);
    end

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "model_tb: %0d failures", failures);
    $finish;
  end

endmodule
