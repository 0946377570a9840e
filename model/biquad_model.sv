`timescale 1ns / 1ps

// PARAMS, or +params=FILE, is the file of "name value" lines that tools/model_bench.py writes
// from the block runs of one corner
module biquad_model #(
  parameter string PARAMS  = "",
  parameter real   STEP_NS = 1000.0
) (
  input  real        vin,
  input  logic [4:0] f,
  input  logic [3:1] t,
  input  real        temp_c,
  output real        lp,
  output real        bp,
  output real        hp,
  output real        notch,
  output real        f0_hz,
  output real        q
);

  localparam real PI = 3.14159265358979;
  localparam real KELVIN = 273.15;

  // parameters of one corner
  real dac_base [2:4];
  real dac_bit [2:4][0:4];
  real ota_ref_a, ota_gm_per_a, ota_gm_per_a_slope;
  real ota_delay_s, ota_delay_exponent, ota_gmro;
  real qdac_ratio [0:3];
  real c1_f, c2_f, cload_x_f, cload_y_f;
  real param_temp_c;
  int  found;

  function automatic void set_parameter(string name, real value);
    int index;
    found++;
    if (name == "temp_c") param_temp_c = value;
    else if (name == "ota_ref_a") ota_ref_a = value;
    else if (name == "ota_gm_per_a") ota_gm_per_a = value;
    else if (name == "ota_gm_per_a_slope") ota_gm_per_a_slope = value;
    else if (name == "ota_delay_s") ota_delay_s = value;
    else if (name == "ota_delay_exponent") ota_delay_exponent = value;
    else if (name == "ota_gmro") ota_gmro = value;
    else if (name == "c1_f") c1_f = value;
    else if (name == "c2_f") c2_f = value;
    else if (name == "cload_x_f") cload_x_f = value;
    else if (name == "cload_y_f") cload_y_f = value;
    else if ($sscanf(name, "qdac_ratio%d", index) == 1 && index >= 0 && index <= 3) qdac_ratio[index] = value;
    else begin
      found--;
      for (int output_number = 2; output_number <= 4; output_number++) begin
        if (name == $sformatf("dac%0d_base_a", output_number)) begin
          dac_base[output_number] = value;
          found++;
        end
        for (int bit_number = 0; bit_number <= 4; bit_number++)
          if (name == $sformatf("dac%0d_bit%0d_a", output_number, bit_number)) begin
            dac_bit[output_number][bit_number] = value;
            found++;
          end
      end
    end
  endfunction

  initial begin
    string path, line, name;
    real value;
    int file;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "biquad_model: can't open the parameter file '%s'", path);
    found = 0;
    while ($fgets(line, file) > 0)
      if ($sscanf(line, "%s %f", name, value) == 2) set_parameter(name, value);
    $fclose(file);
    // 3 dac outputs of 6 figures, 4 q ratios, 4 capacitances and 7 more
    if (found != 33) $fatal(1, "biquad_model: %s holds %0d of the 33 parameters", path, found);
  end

  // tuning currents and their gm
  function automatic real dac_current(int output_number, logic [4:0] code);
    real current = dac_base[output_number];
    for (int bit_number = 0; bit_number <= 4; bit_number++)
      if (code[bit_number]) current += dac_bit[output_number][bit_number];
    return current;
  endfunction

  function automatic real q_ratio(logic [3:1] legs);
    // leg weights from the four settings: six units always, then 4, 5 and 6 more
    return qdac_ratio[3] + legs[1] * (qdac_ratio[2] - qdac_ratio[3])
         + legs[2] * (qdac_ratio[1] - qdac_ratio[2]) + legs[3] * (qdac_ratio[0] - qdac_ratio[1]);
  endfunction

  // weak inversion: gm per unit current goes as 1 / UT, the mirror delay as UT
  function automatic real transconductance(real current, real celsius);
    return current * (ota_gm_per_a + ota_gm_per_a_slope * (current - ota_ref_a))
           * (param_temp_c + KELVIN) / (celsius + KELVIN);
  endfunction

  function automatic real delay(real current, real celsius);
    return ota_delay_s * (current / ota_ref_a) ** ota_delay_exponent
           * (celsius + KELVIN) / (param_temp_c + KELVIN);
  endfunction

  // loop elements at the present codes
  real g1, g2, g3, g4, gx, gy, tau1, tau2, tau3, cx, cy;

  // The loop, each gm lagging as g (1 - s tau):
  //   (cx - g1 tau1) dx/dt - g2 tau2 dy/dt = g2 (vin - y) - (g1 + gx) x
  //   g3 tau3 dx/dt + cy dy/dt            = g3 x - gy y
  // so that d[x y]/dt = a [x y] + b vin. The input's own lag through ota2 is left out, since it
  // moves no pole.
  real a11, a12, a21, a22, b1, b2;

  task automatic update_loop();
    real i1, i2, i3, i4, determinant, c2nd, c1st, c0th;
    i2 = dac_current(2, f);
    i3 = dac_current(3, f);
    i4 = dac_current(4, f);
    i1 = q_ratio(t) * i2;
    g1 = transconductance(i1, temp_c);
    g2 = transconductance(i2, temp_c);
    g3 = transconductance(i3, temp_c);
    g4 = transconductance(i4, temp_c);
    tau1 = delay(i1, temp_c);
    tau2 = delay(i2, temp_c);
    tau3 = delay(i3, temp_c);
    gx = (g1 + g2) / ota_gmro;
    gy = g3 / ota_gmro;
    cx = c1_f + cload_x_f;
    cy = c2_f + cload_y_f;

    determinant = (cx - g1 * tau1) * cy + g2 * tau2 * g3 * tau3;
    a11 = (-(g1 + gx) * cy + g2 * tau2 * g3) / determinant;
    a12 = (-g2 * cy - g2 * tau2 * gy) / determinant;
    a21 = ((cx - g1 * tau1) * g3 + g3 * tau3 * (g1 + gx)) / determinant;
    a22 = (-(cx - g1 * tau1) * gy + g3 * tau3 * g2) / determinant;
    b1 = cy * g2 / determinant;
    b2 = -g3 * tau3 * g2 / determinant;

    // pole pair: s^2 c2nd + s c1st + c0th
    c2nd = determinant;
    c1st = (cx - g1 * tau1) * gy + (g1 + gx) * cy - g2 * g3 * (tau2 + tau3);
    c0th = (g1 + gx) * gy + g2 * g3;
    f0_hz = $sqrt(c0th / c2nd) / (2 * PI);
    q = $sqrt(c0th * c2nd) / c1st;
  endtask

  // trapezoidal steps: (1 - h a / 2) s[n+1] = (1 + h a / 2) s[n] + h b (vin[n] + vin[n+1]) / 2
  real        x, y, vin_last, loop_temp_c;
  logic [4:0] loop_f;
  logic [3:1] loop_t;
  bit         warned, loop_ready;

  initial begin
    x = 0;
    y = 0;
    vin_last = 0;
    warned = 0;
    loop_ready = 0;
    lp = 0;
    bp = 0;
    hp = 0;
    notch = 0;
    f0_hz = 0;
    q = 0;
  end

  always #(STEP_NS) begin
    real h, p11, p12, p21, p22, r1, r2, determinant;
    if ($isunknown(f) || $isunknown(t)) begin
      if (!warned) $warning("biquad_model: unknown code at %t; the outputs hold", $realtime);
      warned = 1;
    end else begin
      if (!loop_ready || f !== loop_f || t !== loop_t || temp_c != loop_temp_c) begin
        update_loop();
        loop_f = f;
        loop_t = t;
        loop_temp_c = temp_c;
        loop_ready = 1;
      end
      h = STEP_NS * 1e-9;
      p11 = 1 - h / 2 * a11;
      p12 = -h / 2 * a12;
      p21 = -h / 2 * a21;
      p22 = 1 - h / 2 * a22;
      r1 = x + h / 2 * (a11 * x + a12 * y + b1 * (vin_last + vin));
      r2 = y + h / 2 * (a21 * x + a22 * y + b2 * (vin_last + vin));
      determinant = p11 * p22 - p12 * p21;
      x = (r1 * p22 - p12 * r2) / determinant;
      y = (p11 * r2 - p21 * r1) / determinant;

      // buffered outputs; hp is the current into the gm load ota4
      bp = x;
      lp = y;
      hp = (g2 * (vin - y) - g1 * x) / g4;
      notch = hp + lp;
    end
    vin_last = vin;
  end

endmodule
