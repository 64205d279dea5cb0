// Frequency response, noise density and supply current of hp_frontend_model for the model bench.
`timescale 1ns / 1fs

module hp_frontend_model_sweep #(
  // The tones are sampled at DT, so fmax must stay well below 1 / (2 DT). The
  // input held over each step droops by sin(pi f DT) / (pi f DT), which is
  // 0.07 % at 1 GHz with 20 ps and 0.0007 % at 2 MHz with 1 ns, and its images
  // near 1 / DT fold back onto the tone (0.035 % at 100 MHz with 1 ns). The
  // run time grows as 1 / DT. The model's poles themselves do not move with DT.
  parameter real DT = 20e-12
);

  localparam real    PI          = 3.141592653589793;
  localparam real    AMPLITUDE   = 1e-6;
  localparam integer MIN_SAMPLES = 2000;
  localparam real    SETTLE_TAUS = 10.0;

  real        iin, vdd, vfine, out, idd;
  logic       en, range_select;
  logic [2:0] code;

  hp_frontend_model #(.DT(DT)) model (
    .IIN(iin), .VDD(vdd), .VFINE(vfine), .EN(en), .RANGE(range_select), .CODE(code),
    .OUT(out), .IDD(idd)
  );

  // the sweep runs half a step off the model's ticks
  task automatic wait_steps(input integer steps);
    #(DT * 1e9 * steps);
  endtask

  // One tone of AMPLITUDE into IIN, each step's value taken at its midpoint,
  // demodulated against the tone over whole cycles after settling.
  task automatic measure_tone(input real f_wanted, input integer settle_steps,
                              output real f_used, output real magnitude, output real phase_deg);
    integer cycles, samples;
    real w, sum_sin, sum_cos, sine, cosine, rotate_sin, rotate_cos, half_sin, half_cos, next;

    cycles = $rtoi($ceil(MIN_SAMPLES * DT * f_wanted));
    if (cycles < 1) cycles = 1;
    samples = $rtoi(cycles / (f_wanted * DT) + 0.5);
    f_used  = cycles / (samples * DT);
    w       = 2.0 * PI * f_used;
    sum_sin = 0.0;
    sum_cos = 0.0;

    // sin and cos of w t are rotated by one step at a time, since calling
    // $sin and $cos every step costs more than the model in Icarus
    rotate_sin = $sin(w * DT);
    rotate_cos = $cos(w * DT);
    half_sin   = $sin(w * DT / 2.0);
    half_cos   = $cos(w * DT / 2.0);
    sine       = 0.0;
    cosine     = 1.0;

    // step k sets IIN for tick k and reads OUT of tick k - 1
    for (int k = 0; k <= settle_steps + samples; k++) begin
      if (k - 1 >= settle_steps) begin
        sum_sin += (out - model.vq - model.servo_correction) * sine;
        sum_cos += (out - model.vq - model.servo_correction) * cosine;
      end
      if (k > 0) begin
        next   = sine * rotate_cos + cosine * rotate_sin;
        cosine = cosine * rotate_cos - sine * rotate_sin;
        sine   = next;
      end
      iin = AMPLITUDE * (sine * half_cos + cosine * half_sin);
      wait_steps(1);
    end
    iin = 0.0;

    magnitude = 2.0 / samples * $sqrt(sum_sin ** 2 + sum_cos ** 2) / AMPLITUDE;
    phase_deg = $atan2(sum_cos, sum_sin) * 180.0 / PI;
  endtask

  initial begin
    integer range_value, code_value, per_decade, tones, settle_steps, fd;
    real    f_min, f_max, f, f_used, magnitude, phase, previous_phase;
    real    idd_on, idd_off, tau_pair, tau_slowest, hold;
    string  parameter_file, response_file, density_file;

    // plusargs
    if (!$value$plusargs("hp_params=%s", parameter_file)) $fatal(1, "+hp_params=FILE is required");
    if (!$value$plusargs("range=%d", range_value)) $fatal(1, "+range=0|1 is required");
    if (!$value$plusargs("fmin=%f", f_min)) $fatal(1, "+fmin=HZ is required");
    if (!$value$plusargs("fmax=%f", f_max)) $fatal(1, "+fmax=HZ is required");
    if (!$value$plusargs("ppd=%d", per_decade)) $fatal(1, "+ppd=N is required");
    if (!$value$plusargs("response=%s", response_file)) $fatal(1, "+response=FILE is required");
    if (!$value$plusargs("density=%s", density_file)) $fatal(1, "+density=FILE is required");
    code_value = 0;
    vfine      = 0.0;
    vdd        = 1.8;
    if (range_value == 1) begin
      if (!$value$plusargs("code=%d", code_value)) $fatal(1, "+code=N is required in the narrow range");
      if (!$value$plusargs("vfine=%f", vfine)) $fatal(1, "+vfine=V is required in the narrow range");
    end
    void'($value$plusargs("vdd=%f", vdd));

    if (range_value != 0 && range_value != 1) $fatal(1, "+range must be 0 or 1");
    if (code_value < 0 || code_value > 7) $fatal(1, "+code must be 0 to 7");
    if (f_min <= 0.0 || f_max < f_min || per_decade < 1)
      $fatal(1, "need 0 < fmin <= fmax and ppd >= 1");
    if (f_max >= 0.25 / DT)
      $fatal(1, "fmax = %g Hz is too close to 1 / (2 DT) for DT = %g s", f_max, DT);

    // supply current in each EN state
    iin          = 0.0;
    range_select = range_value[0];
    code         = code_value[2:0];
    en           = 1'b0;
    #(DT * 1e9 / 2.0);
    wait_steps(2);
    idd_off = idd;
    en      = 1'b1;
    wait_steps(1);
    idd_on = idd;
    $display("idd_on_a = %g", idd_on);
    $display("idd_off_a = %g", idd_off);

    // Start-up hold and the servo's window, then settle on the slowest time
    // constant. The narrow range only applies once the window has ended.
    hold = model.t_start > model.servo_window ? model.t_start : model.servo_window;
    wait_steps($rtoi($ceil(hold / DT)) + 2);
    if (model.window_done !== 1'b1) $fatal(1, "the servo's window has not ended");
    $display("units = %0d", model.units);
    $display("servo_window_s = %g", model.window_steps * DT);
    $display("servo_residual_v = %.9g", out - 0.5 * model.vdd_corner);
    tau_pair     = model.q_tia >= 0.5 ? 1.0 / model.alpha : 1.0 / (model.alpha - model.omega_d);
    tau_slowest  = model.tau_out > tau_pair ? model.tau_out : tau_pair;
    settle_steps = $rtoi($ceil(SETTLE_TAUS * tau_slowest / DT));
    $display("tau_out_s = %g", model.tau_out);

    // response
    fd = $fopen(response_file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", response_file);
    $fdisplay(fd, "# f_hz magnitude_ohm phase_deg");
    tones          = $rtoi($floor(per_decade * $log10(f_max / f_min) + 1e-6)) + 1;
    previous_phase = 0.0;
    for (int i = 0; i < tones; i++) begin
      f = f_min * 10.0 ** (1.0 * i / per_decade);
      measure_tone(f, settle_steps, f_used, magnitude, phase);
      while (phase - previous_phase > 180.0) phase -= 360.0;
      while (previous_phase - phase > 180.0) phase += 360.0;
      previous_phase = phase;
      $fdisplay(fd, "%.9e %.9e %.6f", f_used, magnitude, phase);
    end
    $fclose(fd);

    // input noise density, 10 points a decade from 1 kHz to 10 MHz
    fd = $fopen(density_file, "w");
    if (fd == 0) $fatal(1, "cannot write %s", density_file);
    $fdisplay(fd, "# f_hz a_per_rthz");
    for (int i = 0; i <= 40; i++) begin
      f = 1e3 * 10.0 ** (i / 10.0);
      $fdisplay(fd, "%.9e %.9e", f, model.in_density(f));
    end
    $fclose(fd);

    $display("tones = %0d", tones);
    $finish;
  end

endmodule
