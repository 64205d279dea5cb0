// Self-checking testbench of hp_frontend_model on tests/cases/model_params_round.txt.
`timescale 1ns / 1fs

module hp_frontend_model_tb;

  localparam PARAMS            = "tests/cases/model_params_round.txt";
  localparam PARAMS_CRITICAL   = "tests/cases/model_params_q050.txt";
  localparam PARAMS_OVERDAMPED = "tests/cases/model_params_q040.txt";

  // values of that file, from which the expected answers are computed
  localparam real VQ          = 0.9;
  localparam real Z_TIA       = 4500.0;
  localparam real F0_TIA      = 150e6;
  localparam real Q_TIA       = 0.7;
  localparam real GAIN_STAGE  = 1.19;
  localparam real GAIN_BUFFER = 0.95;
  localparam real R_D         = 8000.0;
  localparam real C_OUT       = 140e-15;
  localparam real C_UNIT_MIN  = 1.0e-12;
  localparam real C_UNIT_SPAN = 0.3e-12;
  localparam real V_MID       = 0.9;
  localparam real V_WIDTH     = 0.5;
  localparam real IN_WHITE    = 1.0e-23;
  localparam real F_CORNER    = 20e3;
  localparam real IDD_ON      = 780e-6;
  localparam real IDD_OFF     = 1e-9;
  localparam real T_START     = 1.5e-6;
  localparam real VDD_CORNER  = 1.8;

  localparam real SERVO_ENTRY  = 1.0e-6;
  localparam real SERVO_TAU    = 0.5e-6;
  localparam real SERVO_WINDOW = 5.0e-6;

  localparam real Z_TOTAL = Z_TIA * GAIN_STAGE * GAIN_BUFFER;
  localparam real PI      = 3.141592653589793;

  localparam real DT_FINE   = 20e-12;
  localparam real DT_COARSE = 200e-12;
  localparam real DT_SERVO  = 1e-9;
  localparam integer COARSE_RATIO = 10;

  // tolerances, relative unless the name says otherwise
  localparam real TOL_TRANSIMPEDANCE   = 1e-9;
  localparam real TOL_OVERSHOOT_ABS    = 1e-4;  // fraction of the step
  localparam real TOL_STEP_SHAPE_ABS   = 1e-9;  // fraction of the step
  localparam real TOL_PEAK_TIME        = 1e-3;
  localparam real TOL_TONE_MAGNITUDE   = 1e-4;
  localparam real TOL_TONE_PHASE_DEG   = 0.01;
  localparam real TOL_POLE             = 1e-3;
  localparam real TOL_DT_ABS           = 1e-7;  // fraction of the step
  localparam real TOL_BANK             = 1e-9;
  localparam real TOL_HOLD_ABS         = DT_FINE;
  localparam real TOL_NOISE_VARIANCE   = 0.03;
  localparam real TOL_NOISE_LAG_ABS    = 0.02;
  localparam real TOL_DENSITY          = 1e-9;
  localparam real TOL_SERVO_ABS        = 2e-3;  // V, OUT against 0.5 VDD
  localparam real TOL_SERVO_HOLD_ABS   = 1e-3;  // V
  localparam real SERVO_HOLD           = 40e-6;

  localparam integer NOISE_SAMPLES = 100000;
  localparam integer REPEAT_WINDOW = 8;
  localparam integer HASH_SLOTS    = 262144;

  real        iin, vdd, vfine;
  logic       en, range_select;
  logic [2:0] code;
  real        out_fine, idd_fine, out_coarse, idd_coarse;

  real        iin_quiet;
  logic       en_noisy;
  real        out_noisy, idd_noisy;

  // pairs at q_tia = 0.5 and 0.4, run only for their own step
  real        iin_pair;
  logic       en_pair;
  real        out_pair [0:3];
  real        idd_pair [0:3];

  // servo held over tens of us with no light, on a coarse grid of its own
  logic       en_servo;
  real        out_servo, idd_servo;

  real    en_rise;
  logic   servo_checked;
  integer failures;

  // white noise record and its hash table of first steps
  real    white [0:NOISE_SAMPLES-1];
  integer first_step [0:HASH_SLOTS-1];

  hp_frontend_model #(.DT(DT_FINE), .PARAMS(PARAMS)) fine (
    .IIN(iin), .VDD(vdd), .VFINE(vfine), .EN(en), .RANGE(range_select), .CODE(code),
    .OUT(out_fine), .IDD(idd_fine)
  );

  hp_frontend_model #(.DT(DT_COARSE), .PARAMS(PARAMS)) coarse (
    .IIN(iin), .VDD(vdd), .VFINE(vfine), .EN(en), .RANGE(range_select), .CODE(code),
    .OUT(out_coarse), .IDD(idd_coarse)
  );

  hp_frontend_model #(.DT(DT_FINE), .PARAMS(PARAMS), .NOISE(1), .SEED(20240)) noisy (
    .IIN(iin_quiet), .VDD(vdd), .VFINE(vfine), .EN(en_noisy), .RANGE(1'b0), .CODE(3'b000),
    .OUT(out_noisy), .IDD(idd_noisy)
  );

  hp_frontend_model #(.DT(DT_FINE), .PARAMS(PARAMS_CRITICAL)) critical_fine (
    .IIN(iin_pair), .VDD(vdd), .VFINE(vfine), .EN(en_pair), .RANGE(1'b0), .CODE(3'b000),
    .OUT(out_pair[0]), .IDD(idd_pair[0])
  );

  hp_frontend_model #(.DT(DT_COARSE), .PARAMS(PARAMS_CRITICAL)) critical_coarse (
    .IIN(iin_pair), .VDD(vdd), .VFINE(vfine), .EN(en_pair), .RANGE(1'b0), .CODE(3'b000),
    .OUT(out_pair[1]), .IDD(idd_pair[1])
  );

  hp_frontend_model #(.DT(DT_FINE), .PARAMS(PARAMS_OVERDAMPED)) overdamped_fine (
    .IIN(iin_pair), .VDD(vdd), .VFINE(vfine), .EN(en_pair), .RANGE(1'b0), .CODE(3'b000),
    .OUT(out_pair[2]), .IDD(idd_pair[2])
  );

  hp_frontend_model #(.DT(DT_COARSE), .PARAMS(PARAMS_OVERDAMPED)) overdamped_coarse (
    .IIN(iin_pair), .VDD(vdd), .VFINE(vfine), .EN(en_pair), .RANGE(1'b0), .CODE(3'b000),
    .OUT(out_pair[3]), .IDD(idd_pair[3])
  );

  hp_frontend_model #(.DT(DT_SERVO), .PARAMS(PARAMS)) servo_hold (
    .IIN(0.0), .VDD(vdd), .VFINE(vfine), .EN(en_servo), .RANGE(1'b1), .CODE(3'd4),
    .OUT(out_servo), .IDD(idd_servo)
  );

  // closed-form answers

  // the pair's unit step response at time t
  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real pair_step_expected(input real q, input real t);
    real w0, alpha, root, fast, slow;
    w0    = 2.0 * PI * F0_TIA;
    alpha = w0 / (2.0 * q);
    if (q > 0.5) begin
      root = w0 * $sqrt(1.0 - 1.0 / (4.0 * q * q));
      return 1.0 - $exp(-alpha * t) * ($cos(root * t) + alpha / root * $sin(root * t));
    end else if (q < 0.5) begin
      root = w0 * $sqrt(1.0 / (4.0 * q * q) - 1.0);
      slow = alpha - root;
      fast = alpha + root;
      return 1.0 - (fast * $exp(-slow * t) - slow * $exp(-fast * t)) / (fast - slow);
    end
    return 1.0 - (1.0 + w0 * t) * $exp(-w0 * t);
  endfunction

  function automatic real c_unit_expected(input real v, input real supply);
    real limited;
    limited = v < 0.0 ? 0.0 : (v > supply ? supply : v);
    return C_UNIT_MIN + C_UNIT_SPAN * (1.0 + $tanh((limited - V_MID) / V_WIDTH)) / 2.0;
  endfunction

  // servo correction after a number of steps of dt from EN rising
  function automatic real servo_expected(input integer steps, input real dt);
    integer entry_steps, window_steps, counted;
    entry_steps  = $rtoi(SERVO_ENTRY / dt + 0.5);
    window_steps = $rtoi(SERVO_WINDOW / dt + 0.5);
    counted      = steps < window_steps ? steps : window_steps;
    if (counted <= entry_steps) return 0.0;
    return (0.5 * VDD_CORNER - VQ) * (1.0 - $exp(-(counted - entry_steps) * dt / SERVO_TAU));
  endfunction

  function automatic real tau_expected(input integer units, input real v, input real supply);
    return R_D * (C_OUT + units * c_unit_expected(v, supply));
  endfunction

  // response to a tone held over each step at its midpoint value, in ohms and degrees
  function automatic real held_tone_magnitude(input real f, input real tau, input real dt);
    real w, w0, pair, pole, hold;
    w    = 2.0 * PI * f;
    w0   = 2.0 * PI * F0_TIA;
    pair = w0 * w0 / $sqrt((w0 * w0 - w * w) ** 2 + (w * w0 / Q_TIA) ** 2);
    pole = 1.0 / $sqrt(1.0 + (w * tau) ** 2);
    hold = $sin(PI * f * dt) / (PI * f * dt);
    return Z_TOTAL * pair * pole * hold;
  endfunction

  function automatic real pair_phase_deg(input real f);
    real w, w0;
    w  = 2.0 * PI * f;
    w0 = 2.0 * PI * F0_TIA;
    return -$atan2(w * w0 / Q_TIA, w0 * w0 - w * w) * 180.0 / PI;
  endfunction

  function automatic real tone_phase_deg(input real f, input real tau);
    return pair_phase_deg(f) - $atan(2.0 * PI * f * tau) * 180.0 / PI;
  endfunction

  // a measured phase, moved by whole turns to lie within 180 deg of the expected one
  function automatic real near_deg(input real phase, input real expected);
    while (phase - expected > 180.0) phase -= 360.0;
    while (expected - phase > 180.0) phase += 360.0;
    return phase;
  endfunction

  // reporting

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    logic pass;
    pass = value - expected <= tolerance && expected - value <= tolerance;
    if (!pass) failures++;
    $display("%-50s %15.8g  expected %15.8g  +- %9.3g  %s", name, value, expected, tolerance,
             pass ? "pass" : "FAIL");
  endtask

  task automatic check_relative(input string name, input real value, input real expected,
                                input real tolerance);
    check(name, value, expected, tolerance * (expected < 0.0 ? -expected : expected));
  endtask

  function automatic real is_nan(input real x);
    return x != x ? 1.0 : 0.0;
  endfunction

  // stepping: the bench runs half a step off the fine grid, so it never
  // changes an input in the time step where a model samples it

  task automatic wait_steps(input integer steps);
    #(DT_FINE * 1e9 * steps);
  endtask

  task automatic wait_time(input real seconds);
    wait_steps($rtoi($ceil(seconds / DT_FINE)));
  endtask

  // The time is copied into a real before it is scaled, because Verilator
  // 5.046 compiles $realtime * 1e-9 with the time cut to whole ns.
  function automatic real now_seconds();
    real now_ns;
    now_ns = $realtime;
    return now_ns * 1e-9;
  endfunction

  // fine's DC level: vq and the servo's correction since the last EN rise
  function automatic real offset_expected();
    return VQ + servo_expected($rtoi((now_seconds() - en_rise) / DT_FINE + 0.5), DT_FINE);
  endfunction

  // wait until the next fine tick is also a coarse tick
  task automatic align_coarse;
    integer step;
    step = $rtoi((now_seconds() - DT_FINE / 2.0) / DT_FINE + 0.5);
    wait_steps(COARSE_RATIO - 1 - step % COARSE_RATIO);
  endtask

  // Drive a tone of 1 uA into IIN, the value of each step taken at its
  // midpoint, and demodulate out_fine over whole cycles after the settling time.
  task automatic measure_tone(input real f_wanted, input real settle, output real f_used,
                              output real magnitude, output real phase_deg);
    localparam real AMPLITUDE = 1e-6;
    integer cycles, samples, settle_steps;
    real w, sum_sin, sum_cos, t;

    cycles = $rtoi($ceil(2000.0 * DT_FINE * f_wanted));
    if (cycles < 1) cycles = 1;
    samples      = $rtoi(cycles / (f_wanted * DT_FINE) + 0.5);
    f_used       = cycles / (samples * DT_FINE);
    w            = 2.0 * PI * f_used;
    settle_steps = $rtoi($ceil(settle / DT_FINE));
    sum_sin      = 0.0;
    sum_cos      = 0.0;

    for (int k = 0; k <= settle_steps + samples; k++) begin
      if (k - 1 >= settle_steps) begin
        t = (k - 1) * DT_FINE;
        sum_sin += out_fine * $sin(w * t);
        sum_cos += out_fine * $cos(w * t);
      end
      iin = AMPLITUDE * $sin(w * (k + 0.5) * DT_FINE);
      wait_steps(1);
    end
    iin = 0.0;

    magnitude = 2.0 / samples * $sqrt(sum_sin ** 2 + sum_cos ** 2) / AMPLITUDE;
    phase_deg = $atan2(sum_cos, sum_sin) * 180.0 / PI;
  endtask

  // the output pole from a tone's phase, after the pair's phase is taken out
  function automatic real pole_from_phase(input real f, input real phase_deg);
    return f / $tan(-(phase_deg - pair_phase_deg(f)) * PI / 180.0);
  endfunction

  // sum of the magnitudes of fine's chain state (A and A/s)
  function automatic real chain_state();
    return magnitude(fine.i_held) + magnitude(fine.i_tia) + magnitude(fine.di_tia) + magnitude(fine.i_out);
  endfunction

  // Lag in steps at which a window of REPEAT_WINDOW white samples recurs in
  // the record, or 0 if none does. Every sample is filed under its bits in an
  // open hash table, so a repeat anywhere is found in one pass.
  function automatic integer white_repeat_lag();
    logic [63:0] bits;
    integer slot, earlier, matching;

    for (int i = 0; i < HASH_SLOTS; i++) first_step[i] = -1;
    for (int k = 0; k + REPEAT_WINDOW <= NOISE_SAMPLES; k++) begin
      bits = $realtobits(white[k]);
      slot = (bits[31:0] ^ bits[63:32]) & (HASH_SLOTS - 1);
      while (first_step[slot] >= 0 && $realtobits(white[first_step[slot]]) != bits)
        slot = (slot + 1) & (HASH_SLOTS - 1);

      if (first_step[slot] < 0) begin
        first_step[slot] = k;
      end else begin
        earlier  = first_step[slot];
        matching = 0;
        while (matching < REPEAT_WINDOW && white[earlier + matching] == white[k + matching])
          matching++;
        if (matching == REPEAT_WINDOW) return k - earlier;
      end
    end
    return 0;
  endfunction

  // Step IIN from 0 to 10 uA where both models see it at the same tick, and
  // compare them at every coarse tick. Also returns the pair's peak from fine.
  task automatic step_both(input real duration, output real worst_pair, output real worst_out,
                           output real worst_shape, output real peak_value, output real peak_time);
    localparam real STEP = 10e-6;
    integer steps, peak_step;
    real previous, current, before_peak, at_peak, after_peak, offset;

    align_coarse();
    iin        = STEP;
    steps      = $rtoi($ceil(duration / DT_COARSE)) * COARSE_RATIO;
    worst_pair = 0.0;
    worst_out  = 0.0;
    worst_shape = 0.0;
    at_peak    = -1.0;
    previous   = 0.0;
    peak_step  = 0;

    // bench step k reads the models just after fine tick k
    for (int k = 0; k <= steps; k++) begin
      wait_steps(1);
      current = fine.i_tia;
      if (magnitude(current / STEP - pair_step_expected(Q_TIA, k * DT_FINE)) > worst_shape)
        worst_shape = magnitude(current / STEP - pair_step_expected(Q_TIA, k * DT_FINE));
      if (k % COARSE_RATIO == 0) begin
        if (magnitude(fine.i_tia - coarse.i_tia) / STEP > worst_pair)
          worst_pair = magnitude(fine.i_tia - coarse.i_tia) / STEP;
        if (magnitude(out_fine - out_coarse) / (Z_TOTAL * STEP) > worst_out)
          worst_out = magnitude(out_fine - out_coarse) / (Z_TOTAL * STEP);
      end
      if (current > at_peak) begin
        at_peak     = current;
        before_peak = previous;
        peak_step   = k;
        after_peak  = -1.0;
      end else if (k == peak_step + 1) begin
        after_peak = current;
      end
      previous = current;
    end

    // parabola through the three samples around the largest
    offset     = 0.5 * (before_peak - after_peak) / (before_peak - 2.0 * at_peak + after_peak);
    peak_time  = (peak_step + offset) * DT_FINE;
    peak_value = at_peak - 0.25 * (before_peak - after_peak) * offset;
    peak_value = peak_value / STEP - 1.0;
    iin = 0.0;
  endtask

  // Step response of the pairs at q_tia = 0.5 and 0.4 against their closed
  // form, and each at 20 ps against 200 ps
  task automatic step_other_pairs;
    localparam real STEP = 10e-6;
    integer steps;
    real worst_shape [0:1];
    real worst_dt [0:1];
    real fine_value, coarse_value, q;

    en_pair = 1'b1;
    wait_time(T_START + 10.0 * DT_COARSE);
    align_coarse();
    iin_pair = STEP;
    steps    = $rtoi($ceil(40e-9 / DT_COARSE)) * COARSE_RATIO;
    for (int i = 0; i < 2; i++) begin
      worst_shape[i] = 0.0;
      worst_dt[i]    = 0.0;
    end

    for (int k = 0; k <= steps; k++) begin
      wait_steps(1);
      for (int i = 0; i < 2; i++) begin
        q            = i == 0 ? 0.5 : 0.4;
        fine_value   = (i == 0 ? critical_fine.i_tia : overdamped_fine.i_tia) / STEP;
        coarse_value = (i == 0 ? critical_coarse.i_tia : overdamped_coarse.i_tia) / STEP;
        if (magnitude(fine_value - pair_step_expected(q, k * DT_FINE)) > worst_shape[i])
          worst_shape[i] = magnitude(fine_value - pair_step_expected(q, k * DT_FINE));
        if (k % COARSE_RATIO == 0 && magnitude(fine_value - coarse_value) > worst_dt[i])
          worst_dt[i] = magnitude(fine_value - coarse_value);
      end
    end
    en_pair  = 1'b0;
    iin_pair = 0.0;

    check("pair step shape, q_tia 0.5 (fraction)", worst_shape[0], 0.0, TOL_STEP_SHAPE_ABS);
    check("pair, 20 ps against 200 ps, q_tia 0.5 (fraction)", worst_dt[0], 0.0, TOL_DT_ABS);
    check("pair step shape, q_tia 0.4 (fraction)", worst_shape[1], 0.0, TOL_STEP_SHAPE_ABS);
    check("pair, 20 ps against 200 ps, q_tia 0.4 (fraction)", worst_dt[1], 0.0, TOL_DT_ABS);
  endtask

  // EN rises now with IIN set; returns the hold and the first OUT after it
  task automatic start_up(output real hold, output real first_out);
    real rise_time;
    integer limit;

    rise_time = now_seconds();
    en_rise   = rise_time;
    en        = 1'b1;
    limit     = $rtoi(T_START / DT_FINE) + 100;
    first_out = 0.0;
    for (int k = 0; k < limit && first_out == 0.0; k++) begin
      wait_steps(1);
      first_out = out_fine;
    end
    // the bench reads half a step after the tick that set OUT
    hold = now_seconds() - DT_FINE / 2.0 - rise_time;
  endtask

  // Servo on its own model at 1 ns: OUT at 0.5 VDD by the window's end,
  // held with no light, and no correction once EN falls
  initial begin
    real rise, held;
    integer selected;

    servo_checked = 1'b0;
    en_servo      = 1'b0;
    #(DT_SERVO * 1e9 / 2.0);
    rise     = now_seconds();
    en_servo = 1'b1;
    selected = 0;
    while (now_seconds() - rise < SERVO_WINDOW - DT_SERVO) begin
      if (servo_hold.sel !== 4'b0000) selected++;
      #(DT_SERVO * 1e9);
    end
    #(2.0 * DT_SERVO * 1e9);
    check("servo 1 ns: steps with a SEL high in the window", selected, 0, 0);
    check("servo 1 ns: OUT at the window end vs 0.5 VDD (V)", out_servo,
          0.5 * VDD_CORNER, TOL_SERVO_ABS);
    check("servo 1 ns: units after the window, code 4", servo_hold.units, 12, 0);

    held = out_servo;
    #(SERVO_HOLD * 1e9);
    check("servo 1 ns: OUT change over 40 us, no light (V)", out_servo - held, 0.0,
          TOL_SERVO_HOLD_ABS);

    en_servo = 1'b0;
    #(2.0 * DT_SERVO * 1e9);
    check("servo 1 ns: correction after EN falls (V)", servo_hold.servo_correction, 0.0, 0.0);
    check("servo 1 ns: OUT after EN falls (V)", out_servo, 0.0, 0.0);
    servo_checked = 1'b1;
  end

  initial begin
    real value, expected, hold, first_out, pole, f_used, magnitude, phase;
    real worst_pair, worst_out, worst_shape, peak_value, peak_time, w0, wd, tau;
    real sum, sum_squares, sum_lag, previous, mean, variance, lag;
    integer selected;
    string name;

    failures     = 0;
    iin          = 0.0;
    iin_quiet    = 0.0;
    vdd          = 1.8;
    vfine        = 0.6;
    en           = 1'b0;
    en_noisy     = 1'b0;
    en_pair      = 1'b0;
    iin_pair     = 0.0;
    range_select = 1'b0;
    code         = 3'd0;
    #(DT_FINE * 1e9 / 2.0);

    // power-down
    iin = 10e-6;
    wait_steps(10);
    check("power-down OUT (V)", out_fine, 0.0, 0.0);
    check_relative("power-down IDD (A)", idd_fine, IDD_OFF, 1e-12);
    check("power-down chain state (A, A/s)", chain_state(), 0.0, 0.0);
    range_select = 1'bx;
    code         = 3'bxxx;
    wait_steps(10);
    check("power-down with RANGE, CODE unknown: OUT (V)", out_fine, 0.0, 0.0);
    check("power-down with RANGE, CODE unknown: units", fine.units, 0, 0);
    range_select = 1'b0;
    code         = 3'd0;

    // start-up with 10 uA applied
    start_up(hold, first_out);
    check("IDD when on (A)", idd_fine, IDD_ON, 1e-12 * IDD_ON);
    check("start-up hold (s)", hold, T_START, TOL_HOLD_ABS);
    check("first OUT after the hold, from rest (V)", first_out,
          VQ + servo_expected($rtoi(hold / DT_FINE + 0.5), DT_FINE), 1e-12);

    // low-frequency transimpedance, wide range
    wait_time(200e-9);
    check_relative("transimpedance wide, +10 uA (ohm)", (out_fine - offset_expected()) / iin,
                   Z_TOTAL, TOL_TRANSIMPEDANCE);
    iin = -10e-6;
    wait_time(200e-9);
    check_relative("transimpedance wide, -10 uA (ohm)", (out_fine - offset_expected()) / iin,
                   Z_TOTAL, TOL_TRANSIMPEDANCE);
    iin = 0.0;
    wait_time(200e-9);
    check_relative("quiescent OUT (V)", out_fine, offset_expected(), 1e-12);

    // clamp to 0 .. VDD
    iin = 1e-3;
    wait_time(100e-9);
    check("OUT clamped at VDD, +1 mA (V)", out_fine, vdd, 0.0);
    iin = -1e-3;
    wait_time(100e-9);
    check("OUT clamped at 0, -1 mA (V)", out_fine, 0.0, 0.0);
    iin = 0.0;
    wait_time(200e-9);

    // Servo window with the narrow range asked for. The coarse model's window
    // may end up to one of its steps before fine's, so the SEL watch stops
    // two coarse steps short.
    range_select = 1'b1;
    code         = 3'd4;
    selected     = 0;
    while (now_seconds() - en_rise < SERVO_WINDOW - 2.0 * DT_COARSE) begin
      if (fine.sel !== 4'b0000 || coarse.sel !== 4'b0000) selected++;
      wait_steps(1);
    end
    check("servo: steps with a SEL high in the window", selected, 0, 0);
    wait_time(SERVO_WINDOW + 2.0 * DT_COARSE - (now_seconds() - en_rise));
    check("servo: OUT at the window's end vs 0.5 VDD (V)", out_fine, 0.5 * VDD_CORNER,
          TOL_SERVO_ABS);
    check("servo: OUT held from the window's end (V)", out_fine, offset_expected(), 1e-12);
    check("servo: OUT, 20 ps against 200 ps (V)", out_coarse, out_fine, 1e-12);
    check("servo: units after the window, narrow, code 4", fine.units, 12, 0);
    range_select = 1'b0;
    code         = 3'd0;
    wait_time(200e-9);

    // TIA pair step, and both DT read the same
    w0 = 2.0 * PI * F0_TIA;
    wd = w0 * $sqrt(1.0 - 1.0 / (4.0 * Q_TIA * Q_TIA));
    step_both(60e-9, worst_pair, worst_out, worst_shape, peak_value, peak_time);
    check("pair step shape, q_tia 0.7 (fraction)", worst_shape, 0.0, TOL_STEP_SHAPE_ABS);
    check("pair overshoot (fraction)", peak_value,
          $exp(-PI / $sqrt(4.0 * Q_TIA * Q_TIA - 1.0)), TOL_OVERSHOOT_ABS);
    check_relative("pair peak time (s)", peak_time, PI / wd, TOL_PEAK_TIME);
    check("pair, 20 ps against 200 ps, wide (fraction)", worst_pair, 0.0, TOL_DT_ABS);
    check("OUT, 20 ps against 200 ps, wide (fraction)", worst_out, 0.0, TOL_DT_ABS);
    wait_time(100e-9);
    step_other_pairs();

    // tones, wide range
    tau = tau_expected(0, vfine, vdd);
    for (int i = 0; i < 3; i++) begin
      value = i == 0 ? 20e6 : (i == 1 ? 100e6 : 300e6);
      measure_tone(value, 40e-9, f_used, magnitude, phase);
      $sformat(name, "tone %0.0f MHz wide, magnitude (ohm)", value / 1e6);
      check_relative(name, magnitude, held_tone_magnitude(f_used, tau, DT_FINE), TOL_TONE_MAGNITUDE);
      $sformat(name, "tone %0.0f MHz wide, phase (deg)", value / 1e6);
      expected = tone_phase_deg(f_used, tau);
      check(name, near_deg(phase, expected), expected, TOL_TONE_PHASE_DEG);
    end
    expected = 1.0 / (2.0 * PI * tau);
    measure_tone(expected, 40e-9, f_used, magnitude, phase);
    check_relative("output pole wide (Hz)", pole_from_phase(f_used, phase), expected, TOL_POLE);
    check_relative("tau_out wide (s)", fine.tau_out, tau, TOL_BANK);

    // narrow range at code 4, VFINE = 0.6 V
    range_select = 1'b1;
    code         = 3'd4;
    wait_steps(2);
    check("units, narrow, code 4", fine.units, 12, 0);
    tau = tau_expected(12, vfine, vdd);
    iin = 10e-6;
    wait_time(40.0 * tau);
    check_relative("transimpedance narrow, +10 uA (ohm)", (out_fine - offset_expected()) / iin,
                   Z_TOTAL, TOL_TRANSIMPEDANCE);
    iin = 0.0;
    wait_time(40.0 * tau);
    for (int i = 0; i < 2; i++) begin
      value = i == 0 ? 1e6 : 5e6;
      measure_tone(value, 20.0 * tau, f_used, magnitude, phase);
      $sformat(name, "tone %0.0f MHz narrow, magnitude (ohm)", value / 1e6);
      check_relative(name, magnitude, held_tone_magnitude(f_used, tau, DT_FINE), TOL_TONE_MAGNITUDE);
      $sformat(name, "tone %0.0f MHz narrow, phase (deg)", value / 1e6);
      expected = tone_phase_deg(f_used, tau);
      check(name, near_deg(phase, expected), expected, TOL_TONE_PHASE_DEG);
    end
    wait_time(40.0 * tau);
    step_both(12.0 * tau, worst_pair, worst_out, worst_shape, peak_value, peak_time);
    check("pair step shape, narrow (fraction)", worst_shape, 0.0, TOL_STEP_SHAPE_ABS);
    check("pair, 20 ps against 200 ps, narrow (fraction)", worst_pair, 0.0, TOL_DT_ABS);
    check("OUT, 20 ps against 200 ps, narrow (fraction)", worst_out, 0.0, TOL_DT_ABS);
    wait_time(40.0 * tau);

    // bank law
    for (int c = 0; c < 8; c++) begin
      code = c;
      wait_steps(1);
      $sformat(name, "units, code %0d", c);
      check(name, fine.units, 8 + c, 0);
      for (int v = 0; v <= 4; v++) begin
        vfine = 0.45 * v;
        wait_steps(1);
        expected = (8 + c) * c_unit_expected(vfine, vdd);
        $sformat(name, "c_bank, code %0d, VFINE %4.2f V (F)", c, vfine);
        check_relative(name, fine.c_bank, expected, TOL_BANK);
      end
    end
    for (int c = 0; c < 8; c++) begin
      for (int v = 0; v <= 2; v++) begin
        code  = c;
        vfine = 0.9 * v;
        tau   = tau_expected(8 + c, vfine, vdd);
        expected = 1.0 / (2.0 * PI * tau);
        measure_tone(expected, 12.0 * tau, f_used, magnitude, phase);
        $sformat(name, "narrow pole, code %0d, VFINE %3.1f V (Hz)", c, vfine);
        check_relative(name, pole_from_phase(f_used, phase), expected, TOL_POLE);
      end
    end

    // VFINE is limited to 0 .. VDD
    code  = 3'd7;
    vfine = -0.3;
    wait_steps(1);
    check_relative("c_bank, VFINE -0.3 V reads as 0 V (F)", fine.c_bank,
                   15 * c_unit_expected(0.0, vdd), TOL_BANK);
    vfine = 2.2;
    wait_steps(1);
    check_relative("c_bank, VFINE 2.2 V reads as VDD (F)", fine.c_bank,
                   15 * c_unit_expected(1.8, 1.8), TOL_BANK);
    vdd   = 1.62;
    vfine = 1.8;
    wait_steps(1);
    check_relative("c_bank, VFINE 1.8 V at VDD 1.62 V (F)", fine.c_bank,
                   15 * c_unit_expected(1.62, 1.62), TOL_BANK);
    vdd   = 1.8;
    vfine = 0.6;

    // unknown selects
    code = 3'b1x0;
    wait_steps(2);
    check("units with CODE[1] unknown, narrow", fine.units, -1, 0);
    check("OUT is NaN with CODE[1] unknown, narrow", is_nan(out_fine), 1.0, 0.0);
    code         = 3'd4;
    range_select = 1'bx;
    wait_steps(2);
    check("OUT is NaN with RANGE unknown", is_nan(out_fine), 1.0, 0.0);
    range_select = 1'b0;
    code         = 3'bxxx;
    wait_time(100e-9);
    check("units with CODE unknown, wide", fine.units, 0, 0);
    check("OUT with CODE unknown, wide (V)", out_fine, offset_expected(), 1e-12);
    code = 3'd0;
    en   = 1'bx;
    wait_steps(2);
    check("OUT is NaN with EN unknown", is_nan(out_fine), 1.0, 0.0);
    check("IDD is NaN with EN unknown", is_nan(idd_fine), 1.0, 0.0);

    // power-down from a running chain, then a second start
    en = 1'b0;
    wait_steps(2);
    iin = 10e-6;
    start_up(hold, first_out);
    wait_time(200e-9);
    check_relative("transimpedance after restart (ohm)", (out_fine - offset_expected()) / iin,
                   Z_TOTAL, TOL_TRANSIMPEDANCE);
    en = 1'b0;
    wait_steps(2);
    check("power-down after running: OUT (V)", out_fine, 0.0, 0.0);
    check_relative("power-down after running: IDD (A)", idd_fine, IDD_OFF, 1e-12);
    check("power-down after running: chain state (A, A/s)", chain_state(), 0.0, 0.0);
    check("power-down after running: servo correction (V)", fine.servo_correction, 0.0, 0.0);
    start_up(hold, first_out);
    check("second start-up hold (s)", hold, T_START, TOL_HOLD_ABS);
    check("first OUT after the second hold, from rest (V)", first_out,
          VQ + servo_expected($rtoi(hold / DT_FINE + 0.5), DT_FINE), 1e-12);
    en  = 1'b0;
    iin = 0.0;

    // noise: the white part dominates the samples by 5 decades at 20 ps
    check_relative("in_density at 1 kHz (A/rtHz)", fine.in_density(1e3),
                   $sqrt(IN_WHITE * (1.0 + F_CORNER / 1e3)), TOL_DENSITY);
    check_relative("in_density at 1 MHz (A/rtHz)", fine.in_density(1e6),
                   $sqrt(IN_WHITE * (1.0 + F_CORNER / 1e6)), TOL_DENSITY);
    en_noisy = 1'b1;
    wait_time(T_START + 100.0 * DT_FINE);
    sum         = 0.0;
    sum_squares = 0.0;
    sum_lag     = 0.0;
    previous    = 0.0;
    for (int k = 0; k < NOISE_SAMPLES; k++) begin
      wait_steps(1);
      sum         += noisy.i_noise;
      sum_squares += noisy.i_noise ** 2;
      if (k > 0) sum_lag += noisy.i_noise * previous;
      previous = noisy.i_noise;
      white[k] = noisy.i_white;
    end
    en_noisy = 1'b0;
    mean     = sum / NOISE_SAMPLES;
    variance = sum_squares / NOISE_SAMPLES - mean ** 2;
    lag      = (sum_lag / (NOISE_SAMPLES - 1) - mean ** 2) / variance;
    check_relative("white noise variance, 20 ps (A^2)", variance, IN_WHITE / (2.0 * DT_FINE),
                   TOL_NOISE_VARIANCE);
    check("noise correlation of adjacent steps", lag, 0.0, TOL_NOISE_LAG_ABS);
    $sformat(name, "white noise, lag of a recurring %0d-step window", REPEAT_WINDOW);
    check(name, white_repeat_lag(), 0.0, 0.0);

    wait (servo_checked === 1'b1);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "%0d checks failed", failures);
    $finish;
  end

endmodule
