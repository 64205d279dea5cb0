// Real-number model of hp_frontend, stepped at DT with parameters from block runs.
// The photocurrent passes the TIA's closed loop (a complex pole pair) and the
// GOUT pole with the buffer (one real pole whose capacitance follows the bank),
// and OUT = vq + z_tia gain_stage gain_buffer times the filtered current. Each
// update is exact for an input held over the step, so neither pole moves with DT.
// The start-up servo moves OUT's DC level from vq toward 0.5 vdd_v between its
// entry and the end of its window after each EN rise, holds it until EN falls,
// and keeps every SEL low through the window.
// steps of #(DT * 1e9) ns are rounded to 1 fs
`timescale 1ns / 1fs

module hp_frontend_model #(
  parameter real    DT     = 50e-12,
  parameter         PARAMS = "model/params/tt.txt",
  parameter integer NOISE  = 0,
  parameter integer SEED   = 1
) (
  input  real        IIN,
  input  real        VDD,
  input  real        VFINE,
  input  logic       EN,
  input  logic       RANGE,
  input  logic [2:0] CODE,
  output real        OUT,
  output real        IDD
);

  // parameter file
  real vq, z_tia, f0_tia, q_tia, gain_stage, gain_buffer;
  real r_d, c_out, c_unit_min, c_unit_span, v_mid, v_width;
  real in_white, f_corner, idd_on, idd_off, t_start;
  real vdd_corner, servo_entry, servo_tau, servo_window;

  string file_key [0:63];
  real   file_value [0:63];
  logic  file_used [0:63];
  integer file_entries;
  string parameter_file;

  real not_a_number;

  // decoder and bank
  logic [3:0] sel;
  logic       en_b;
  logic       window_done;
  wire        range_gated = RANGE & window_done;
  wire        select_unknown = ^sel === 1'bx;
  wire        enable_unknown = EN !== 1'b0 && EN !== 1'b1;
  integer     units;
  real        vfine_limited, c_unit, c_bank, tau_out;

  // TIA pair: w0 = 2 pi f0_tia, decay rate alpha = w0 / (2 q_tia), e^(A DT) = phi
  real w0, alpha, omega_d;
  real phi_11, phi_12, phi_21, phi_22;

  // output pole coefficients, recomputed when tau_out changes
  localparam integer PANELS = 256;
  real decay_out, mean_error, mean_slope, tau_coefficients;

  // chain state in amperes at the input, di_tia in A/s
  real i_held, i_tia, di_tia, i_out;
  real error, mean_tia;
  logic running;
  integer hold_steps, start_steps;

  // servo, counted in steps from EN rising
  integer servo_steps, entry_steps, window_steps;
  real    servo_target, servo_correction;

  // noise
  localparam integer MAX_FLICKER = 12;
  integer seed;
  real i_noise, i_white, sigma_white, sigma_flicker;
  real flicker [0:MAX_FLICKER-1];
  real flicker_decay [0:MAX_FLICKER-1];
  integer flicker_count;

  hp_ctrl decoder (
    .EN   (EN),
    .RANGE(range_gated),
    .CODE (CODE),
    .SEL  (sel),
    .EN_B (en_b)
  );

  // reading the parameter file

  function automatic integer find_key(input string key);
    find_key = -1;
    for (int index = 0; index < file_entries; index++)
      if (file_key[index] == key) find_key = index;
  endfunction

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real required(input string key);
    integer index;
    index = find_key(key);
    if (index < 0) $fatal(1, "%s: key %s is missing", parameter_file, key);
    file_used[index] = 1'b1;
    return file_value[index];
  endfunction

  task automatic read_parameter_file;
    integer fd, line_number, fields, hash;
    string  line, key, value_text, extra;
    real    value;

    fd = $fopen(parameter_file, "r");
    if (fd == 0) $fatal(1, "%s: cannot open the parameter file", parameter_file);
    file_entries = 0;
    line_number  = 0;

    while ($fgets(line, fd)) begin
      line_number++;

      // blank out a comment
      hash = -1;
      for (int i = 0; i < line.len(); i++)
        if (hash < 0 && line[i] == "#") hash = i;
      if (hash >= 0)
        for (int i = hash; i < line.len(); i++) line[i] = " ";

      // $sscanf returns -1 in Verilator once the text ends before every
      // conversion, so end markers are appended and every conversion is made.
      fields = $sscanf({line, " ; ; ;"}, "%s %s %s", key, value_text, extra);
      if (fields != 3)
        $fatal(1, "%s line %0d: does not read", parameter_file, line_number);
      if (key == ";") continue;
      if (value_text == ";" || extra != ";")
        $fatal(1, "%s line %0d: expected one key and one value", parameter_file, line_number);

      // %f stops at the first character it cannot use, so junk shows up as
      // a second field in place of the marker
      fields = $sscanf({value_text, " ;"}, "%f %s", value, extra);
      if (fields != 2 || extra != ";" || value != value || value - value != 0.0)
        $fatal(1, "%s line %0d: value '%s' of %s does not parse", parameter_file, line_number,
               value_text, key);
      if (find_key(key) >= 0)
        $fatal(1, "%s line %0d: key %s is repeated", parameter_file, line_number, key);
      if (file_entries == 64)
        $fatal(1, "%s line %0d: too many entries", parameter_file, line_number);

      file_key[file_entries]   = key;
      file_value[file_entries] = value;
      file_used[file_entries]  = 1'b0;
      file_entries++;
    end
    $fclose(fd);

    vq          = required("vq_v");
    z_tia       = required("z_tia_ohm");
    f0_tia      = required("f0_tia_hz");
    q_tia       = required("q_tia");
    gain_stage  = required("gain_stage");
    gain_buffer = required("gain_buffer");
    r_d         = required("r_d_ohm");
    c_out       = required("c_out_f");
    c_unit_min  = required("c_unit_min_f");
    c_unit_span = required("c_unit_span_f");
    v_mid       = required("v_mid_v");
    v_width     = required("v_width_v");
    in_white    = required("in_white_a2hz");
    f_corner    = required("f_corner_hz");
    idd_on      = required("idd_on_a");
    idd_off     = required("idd_off_a");
    t_start     = required("t_start_s");
    vdd_corner  = required("vdd_v");

    servo_entry  = required("servo_entry_us") * 1e-6;
    servo_tau    = required("servo_tau_us") * 1e-6;
    servo_window = required("servo_window_us") * 1e-6;

    for (int index = 0; index < file_entries; index++)
      if (!file_used[index]) $fatal(1, "%s: unknown key %s", parameter_file, file_key[index]);

    if (f0_tia <= 0.0 || q_tia <= 0.0 || r_d <= 0.0 || c_out <= 0.0 || v_width <= 0.0)
      $fatal(1, "%s: f0_tia_hz, q_tia, r_d_ohm, c_out_f and v_width_v must be positive",
             parameter_file);
    if (c_unit_min < 0.0 || in_white < 0.0 || f_corner < 0.0 || t_start < 0.0)
      $fatal(1, "%s: c_unit_min_f, in_white_a2hz, f_corner_hz and t_start_s must not be negative",
             parameter_file);
    if (vdd_corner <= 0.0 || servo_tau <= 0.0 || servo_entry < 0.0 || servo_window <= servo_entry)
      $fatal(1, "%s: need vdd_v > 0, servo_tau_us > 0 and 0 <= servo_entry_us < servo_window_us",
             parameter_file);
  endtask

  // TIA pair
  //
  // With x = (i_tia - i_held, di_tia/dt) and A the pair's state matrix,
  // M = A + alpha I obeys M^2 = (alpha^2 - w0^2) I, so
  // e^(A t) = e^(-alpha t) (even(t) I + odd(t) M) and phi = e^(A DT).
  // Below q_tia = 0.5 the pair splits into two real poles and cos, sin turn
  // into cosh, sinh.

  function automatic real pair_even(input real t);
    if (q_tia > 0.5)      return $exp(-alpha * t) * $cos(omega_d * t);
    else if (q_tia < 0.5) return $exp(-alpha * t) * $cosh(omega_d * t);
    else                  return $exp(-alpha * t);
  endfunction

  function automatic real pair_odd(input real t);
    if (q_tia > 0.5)      return $exp(-alpha * t) * $sin(omega_d * t) / omega_d;
    else if (q_tia < 0.5) return $exp(-alpha * t) * $sinh(omega_d * t) / omega_d;
    else                  return $exp(-alpha * t) * t;
  endfunction

  // Output pole
  //
  // The pole sees the pair's output move within a step, so it is driven by
  // that output's mean over the step, weighted by e^(-(DT - t) / tau_out).
  // We integrate the weights of the pair's even and odd parts by Simpson's
  // rule on 256 panels, which agrees with 8192 panels to 1e-11 at
  // f0_tia = 150 MHz for DT up to 2 ns. With that mean as x,
  // y = x + (y - x) exp(-DT / tau_out) is then exact.

  task automatic output_pole_coefficients;
    real t, weight, sum_even, sum_odd, scale;

    decay_out = $exp(-DT / tau_out);
    sum_even  = 0.0;
    sum_odd   = 0.0;
    for (int k = 0; k <= PANELS; k++) begin
      t      = DT * k / PANELS;
      weight = (k == 0 || k == PANELS) ? 1.0 : (k % 2 == 1 ? 4.0 : 2.0);
      weight = weight * $exp(-(DT - t) / tau_out);
      sum_even += weight * pair_even(t);
      sum_odd  += weight * pair_odd(t);
    end
    scale = DT / PANELS / 3.0 / tau_out / (1.0 - decay_out);
    mean_error       = (sum_even + alpha * sum_odd) * scale;
    mean_slope       = sum_odd * scale;
    tau_coefficients = tau_out;
  endtask

  // Noise
  //
  // White noise is drawn fresh each step with variance in_white / (2 DT),
  // which gives a density of in_white well below 1 / (2 DT). Flicker is a sum
  // of first-order relaxation processes at 10 Hz, 100 Hz, ... up to
  // 1 / (2 pi DT), each of variance in_white f_corner ln(10). Their sum follows
  // in_white f_corner / f within +-0.3 dB from 100 Hz to 100 MHz at DT = 20 ps.

  // Draws go through $dist_uniform over the full 32-bit range, which gives
  // the standard's $random sequence in every simulator, because the
  // $random(seed) of Verilator 5.046 is another generator that repeats after
  // 17592 draws.
  function automatic real uniform();
    return (($dist_uniform(seed, 32'sh8000_0000, 32'sh7fff_ffff) & 32'h7fff_ffff) + 0.5)
           / 2147483648.0;
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.141592653589793 * u2);
  endfunction

  function automatic real in_density(input real f);
    return $sqrt(in_white * (1.0 + f_corner / f));
  endfunction

  task automatic start_noise;
    for (int k = 0; k < flicker_count; k++) flicker[k] = sigma_flicker * gaussian();
  endtask

  task advance_noise;
    real rho;
    i_white = sigma_white * gaussian();
    i_noise = i_white;
    for (int k = 0; k < flicker_count; k++) begin
      rho        = flicker_decay[k];
      flicker[k] = rho * flicker[k] + sigma_flicker * $sqrt(1.0 - rho * rho) * gaussian();
      i_noise   += flicker[k];
    end
  endtask

  // Servo
  //
  // The correction follows its first-order approach in closed form from the
  // step count, so that runs at different DT hold the same value once the
  // window has ended.

  task rest_servo;
    servo_steps      = 0;
    servo_correction = 0.0;
    window_done      = 1'b0;
  endtask

  task advance_servo;
    if (servo_steps < window_steps) begin
      servo_steps++;
      if (servo_steps > entry_steps)
        servo_correction =
          servo_target * (1.0 - $exp(-(servo_steps - entry_steps) * DT / servo_tau));
      window_done = servo_steps == window_steps;
    end
  endtask

  // chain

  task rest_chain;
    i_held  = 0.0;
    i_tia   = 0.0;
    di_tia  = 0.0;
    i_out   = 0.0;
    i_noise = 0.0;
    i_white = 0.0;
    running = 1'b0;
  endtask

  task advance_chain;
    if (tau_out != tau_coefficients) output_pole_coefficients();
    if (NOISE != 0 && !running) start_noise();
    running = 1'b1;

    error    = i_tia - i_held;
    mean_tia = i_held + mean_error * error + mean_slope * di_tia;
    i_tia    = i_held + phi_11 * error + phi_12 * di_tia;
    di_tia   = phi_21 * error + phi_22 * di_tia;
    i_out    = mean_tia + (i_out - mean_tia) * decay_out;

    // input held over the next step
    if (NOISE != 0) advance_noise();
    i_held = IIN + i_noise;
  endtask

  // set-up

  initial begin
    not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
    seed         = SEED;
    if (DT <= 0.0) $fatal(1, "DT must be positive");

    parameter_file = PARAMS;
    void'($value$plusargs("hp_params=%s", parameter_file));
    read_parameter_file();

    w0      = 2.0 * 3.141592653589793 * f0_tia;
    alpha   = w0 / (2.0 * q_tia);
    omega_d = w0 * $sqrt(magnitude(1.0 - 1.0 / (4.0 * q_tia * q_tia)));
    phi_11  = pair_even(DT) + alpha * pair_odd(DT);
    phi_12  = pair_odd(DT);
    phi_21  = -w0 * w0 * pair_odd(DT);
    phi_22  = pair_even(DT) - alpha * pair_odd(DT);

    // hold and servo times rounded to whole steps
    start_steps  = $rtoi(t_start / DT + 0.5);
    hold_steps   = start_steps;
    entry_steps  = $rtoi(servo_entry / DT + 0.5);
    window_steps = $rtoi(servo_window / DT + 0.5);
    servo_target = 0.5 * vdd_corner - vq;

    sigma_white   = $sqrt(in_white / (2.0 * DT));
    sigma_flicker = $sqrt(in_white * f_corner * $ln(10.0));
    flicker_count = 0;
    while (flicker_count < MAX_FLICKER &&
           10.0 ** (flicker_count + 1) <= 1.0 / (2.0 * 3.141592653589793 * DT)) begin
      flicker_decay[flicker_count] =
        $exp(-DT * 2.0 * 3.141592653589793 * 10.0 ** (flicker_count + 1));
      flicker_count++;
    end

    tau_coefficients = -1.0;
    rest_chain();
    rest_servo();
    OUT = 0.0;
  end

  // bank
  always @* begin
    vfine_limited = VFINE < 0.0 ? 0.0 : (VFINE > VDD ? VDD : VFINE);
    c_unit  = c_unit_min + c_unit_span * (1.0 + $tanh((vfine_limited - v_mid) / v_width)) / 2.0;
    units   = select_unknown ? -1 : 8 * sel[3] + 4 * sel[2] + 2 * sel[1] + sel[0];
    c_bank  = units >= 0 ? units * c_unit : not_a_number;
    tau_out = r_d * (c_out + c_bank);
  end

  // supply current
  always @* IDD = EN === 1'b1 ? idd_on : (EN === 1'b0 ? idd_off : not_a_number);

  // one step
  always begin
    #(DT * 1e9);

    if (EN === 1'b1) advance_servo();
    else rest_servo();

    if (EN !== 1'b1) begin
      rest_chain();
      hold_steps = start_steps;
    end else if (hold_steps > 0) begin
      rest_chain();
      hold_steps--;
    end else if (select_unknown) begin
      rest_chain();
    end else begin
      advance_chain();
    end

    if (enable_unknown || select_unknown)
      OUT = not_a_number;
    else if (!running)
      OUT = 0.0;
    else begin
      OUT = vq + servo_correction + z_tia * gain_stage * gain_buffer * i_out;
      if (OUT > VDD) OUT = VDD;
      if (OUT < 0.0) OUT = 0.0;
    end
  end

endmodule
