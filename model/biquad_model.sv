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
  input  logic       pd,
  input  logic       ap_on,
  // an unconnected temperature reads below absolute zero and stops the model, where 0 would pass
  input  real        temp_c = -1000.0,
  output real        lp,
  output real        bp,
  output real        hp,
  output real        notch,
  output real        ap,
  output real        f0_hz,
  output real        q
);

  localparam real PI = 3.14159265358979;
  localparam real KELVIN = 273.15;

  // the temperature range of the kit's characterised libraries
  localparam real TEMP_LOW_C = -40.0;
  localparam real TEMP_HIGH_C = 125.0;

  // parameters of one corner
  real dac_base [2:4];
  real dac_bit [2:4][0:4];
  real ota_ref_a, ota_gm_per_a, ota_gm_per_a_slope;
  real ota_delay_s, ota_delay_exponent, ota_gmro;
  real qdac_ratio [0:3];
  real c1_f, c2_f, cload_x_f, cload_y_f;
  real param_temp_c;

  // every name the file must hold once, with the line it was read from
  localparam int COUNT = 33;
  string names [0:COUNT-1];
  real   values [0:COUNT-1];
  string texts [0:COUNT-1];
  int    lines [0:COUNT-1];
  string path;
  int    errors;
  int    named;

  // Each value must lie in the range that the section can hold at every corner and crossing, so
  // that a value in the wrong unit (24 for 24 pF) or an overflow (1e400) is refused by name.
  real   lows [0:COUNT-1];
  real   highs [0:COUNT-1];
  string units [0:COUNT-1];

  function automatic void add_name(string name, real low, real high, string unit);
    names[named] = name;
    lows[named] = low;
    highs[named] = high;
    units[named] = unit;
    named += 1;
  endfunction

  function automatic void list_names();
    named = 0;
    add_name("temp_c", TEMP_LOW_C, TEMP_HIGH_C, "C");
    for (int output_number = 2; output_number <= 4; output_number++) begin
      add_name($sformatf("dac%0d_base_a", output_number), 0.1e-9, 1e-6, "A");
      for (int bit_number = 0; bit_number <= 4; bit_number++)
        add_name($sformatf("dac%0d_bit%0d_a", output_number, bit_number), 0.1e-9, 1e-6, "A");
    end
    add_name("ota_ref_a", 0.1e-9, 1e-6, "A");
    // weak inversion holds gm / I below 1 / UT, 50 /V at -40 C
    add_name("ota_gm_per_a", 0.1, 50.0, "/V");
    add_name("ota_gm_per_a_slope", -1e8, 1e8, "/V/A");
    add_name("ota_delay_s", 0.0, 10e-6, "s");
    add_name("ota_delay_exponent", -3.0, 1.0, "");
    add_name("ota_gmro", 10.0, 1e7, "");
    for (int code = 0; code <= 3; code++) add_name($sformatf("qdac_ratio%0d", code), 0.05, 5.0, "");
    add_name("c1_f", 1e-12, 100e-12, "F");
    add_name("c2_f", 1e-12, 100e-12, "F");
    add_name("cload_x_f", 0.0, 10e-12, "F");
    add_name("cload_y_f", 0.0, 10e-12, "F");
  endfunction

  function automatic int index_of(string name);
    for (int index = 0; index < COUNT; index++)
      if (names[index] == name) return index;
    return -1;
  endfunction

  function automatic real value_of(string name);
    return values[index_of(name)];
  endfunction

  function automatic bit is_digit(byte character);
    return character >= "0" && character <= "9";
  endfunction

  // a plain decimal number such as -1.25e-9: no comma, no unit, no nan or inf
  function automatic bit is_number(string text);
    int position, digits;
    position = 0;
    digits = 0;
    if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
    while (position < text.len() && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < text.len() && text[position] == ".") begin
      position++;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
      position++;
      if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
      digits = 0;
      while (position < text.len() && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return position == text.len();
  endfunction

  function automatic bit finite(real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic void reject(int line_number, string what);
    errors++;
    if (line_number > 0) $display("biquad_model: error: %s line %0d: %s", path, line_number, what);
    else $display("biquad_model: error: %s: %s", path, what);
  endfunction

  // words of a line, up to three; $sscanf can't count them alike in every simulator
  string words [0:2];
  int    word_count;

  function automatic void split(string line);
    int start;
    word_count = 0;
    start = -1;
    for (int position = 0; position <= line.len(); position++) begin
      bit blank;
      // space, tab, line feed and carriage return, by number, since Icarus reads "\r" as r
      blank = position == line.len() || line[position] == 8'd32 || line[position] == 8'd9
              || line[position] == 8'd10 || line[position] == 8'd13;
      if (!blank && start < 0) start = position;
      if (blank && start >= 0) begin
        if (word_count < 3) words[word_count] = line.substr(start, position - 1);
        word_count += 1;
        start = -1;
      end
    end
  endfunction

  // position of the first byte outside printable ascii, or -1
  function automatic int unprintable(string text);
    for (int position = 0; position < text.len(); position++)
      if (text[position] < 8'd33 || text[position] > 8'd126) return position;
    return -1;
  endfunction

  function automatic void read_line(string line, int line_number);
    string name, number, what;
    int index;
    // an editor's byte order mark ahead of the first name is dropped
    if (line_number == 1 && line.len() >= 3 && line[0] == 8'hef && line[1] == 8'hbb && line[2] == 8'hbf)
      line = line.substr(3, line.len() - 1);
    split(line);
    if (word_count == 0) return;
    name = words[0];
    number = words[1];
    if (name[0] == "#") return;
    index = index_of(name);
    what = "";
    if (word_count == 1) what = $sformatf("%s has no value", name);
    else if (word_count > 2) what = $sformatf("%s: more than a value", name);
    else if (index < 0 && unprintable(name) >= 0)
      what = $sformatf("a name holds byte 0x%h at column %0d, which is not printable", name[unprintable(name)],
                       unprintable(name) + 1);
    else if (index < 0) what = $sformatf("unknown parameter %s", name);
    else if (!is_number(number)) what = $sformatf("%s: '%s' is not a number", name, number);
    else if (lines[index] != 0) what = $sformatf("%s given again, first on line %0d", name, lines[index]);
    if (what != "") reject(line_number, what);
    else begin
      values[index] = number.atoreal();
      texts[index] = number;
      lines[index] = line_number;
    end
  endfunction

  // each value in its range, quoted as written; a q dac leg adds current, so the ratios fall with the code
  function automatic void check_values();
    for (int index = 0; index < COUNT; index++) begin
      string span;
      // Icarus prints an empty string as a space, so the unit is joined on only where there is one
      span = $sformatf("%g to %g", lows[index], highs[index]);
      if (units[index] != "") span = {span, " ", units[index]};
      if (lines[index] == 0) reject(0, $sformatf("no %s", names[index]));
      else if (!(values[index] >= lows[index] && values[index] <= highs[index]))
        reject(lines[index], $sformatf("%s %s is outside %s", names[index], texts[index], span));
    end
    for (int code = 1; code <= 3; code++) begin
      int index;
      index = index_of($sformatf("qdac_ratio%0d", code));
      if (lines[index] != 0 && lines[index - 1] != 0 && values[index] >= values[index - 1])
        reject(lines[index], $sformatf("qdac_ratio%0d %g is not below qdac_ratio%0d %g", code, values[index],
                                       code - 1, values[index - 1]));
    end
  endfunction

  initial begin
    string line;
    int file, line_number;
    list_names();
    for (int index = 0; index < COUNT; index++) lines[index] = 0;
    errors = 0;
    path = PARAMS;
    void'($value$plusargs("params=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "biquad_model: can't open the parameter file '%s'", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      read_line(line, line_number);
    end
    $fclose(file);
    check_values();
    if (errors != 0) $fatal(1, "biquad_model: %s: errors in the parameter file: %0d", path, errors);

    param_temp_c = value_of("temp_c");
    for (int output_number = 2; output_number <= 4; output_number++) begin
      dac_base[output_number] = value_of($sformatf("dac%0d_base_a", output_number));
      for (int bit_number = 0; bit_number <= 4; bit_number++)
        dac_bit[output_number][bit_number] = value_of($sformatf("dac%0d_bit%0d_a", output_number, bit_number));
    end
    ota_ref_a = value_of("ota_ref_a");
    ota_gm_per_a = value_of("ota_gm_per_a");
    ota_gm_per_a_slope = value_of("ota_gm_per_a_slope");
    ota_delay_s = value_of("ota_delay_s");
    ota_delay_exponent = value_of("ota_delay_exponent");
    ota_gmro = value_of("ota_gmro");
    for (int code = 0; code <= 3; code++) qdac_ratio[code] = value_of($sformatf("qdac_ratio%0d", code));
    c1_f = value_of("c1_f");
    c2_f = value_of("c2_f");
    cload_x_f = value_of("cload_x_f");
    cload_y_f = value_of("cload_y_f");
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
    if (!(finite(f0_hz) && finite(q) && f0_hz > 0 && q > 0))
      $fatal(1, "biquad_model: %s: no stable pole pair at f %b t %b and %g C (f0 %g Hz, Q %g)", path, f, t, temp_c,
             f0_hz, q);
  endtask

  // trapezoidal steps: (1 - h a / 2) s[n+1] = (1 + h a / 2) s[n] + h b (vin[n] + vin[n+1]) / 2
  real        x, y, vin_last, loop_temp_c;
  logic [4:0] loop_f;
  logic [3:1] loop_t;
  logic [9:0] unknown_code;
  bit         unknown, loop_ready;

  initial begin
    x = 0;
    y = 0;
    vin_last = 0;
    unknown = 0;
    loop_ready = 0;
    lp = 0;
    bp = 0;
    hp = 0;
    notch = 0;
    ap = 0;
    f0_hz = 0;
    q = 0;
  end

  always #(STEP_NS) begin
    real h, p11, p12, p21, p22, r1, r2, determinant;
    if (!(temp_c >= TEMP_LOW_C && temp_c <= TEMP_HIGH_C))
      $fatal(1, "biquad_model: temp_c reads %g C, outside %g to %g C; is the port connected?", temp_c, TEMP_LOW_C,
             TEMP_HIGH_C);
    if ($isunknown(f) || $isunknown(t) || $isunknown(pd) || $isunknown(ap_on)) begin
      // warn on each new unknown code, not on each step
      if (!unknown || {f, t, pd, ap_on} !== unknown_code)
        $warning("biquad_model: unknown code f %b t %b pd %b ap_on %b at %t; the outputs hold", f, t, pd, ap_on,
                 $realtime);
      unknown = 1;
      unknown_code = {f, t, pd, ap_on};
    end else begin
      unknown = 0;
      if (!loop_ready || f !== loop_f || t !== loop_t || temp_c != loop_temp_c) begin
        update_loop();
        loop_f = f;
        loop_t = t;
        loop_temp_c = temp_c;
        loop_ready = 1;
      end

      // Power-down holds both states at agnd, where a power-up starts them. The wake-up of the
      // bias, a fraction of a millisecond on the transistors, is not modelled.
      if (pd) begin
        x = 0;
        y = 0;
      end else begin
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
      end

      // buffered outputs, parked at agnd in power-down; hp is the current into the gm load ota4,
      // and ap takes off a copy of ota1's current into a second gm load, which is bp / q
      if (pd) begin
        bp = 0;
        lp = 0;
        hp = 0;
        notch = 0;
      end else begin
        bp = x;
        lp = y;
        hp = (g2 * (vin - y) - g1 * x) / g4;
        notch = hp + lp;
      end
      ap = ap_on && !pd ? notch - g1 * x / g4 : 0;
    end
    vin_last = vin;
  end

endmodule
