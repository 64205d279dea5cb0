// Self-checking bench of hp_ctrl, driving the model's bank through the decoder
`timescale 1ns / 1ps

module logic_tb;

  real        iin = 0.0;
  real        vdd = 1.8;
  real        vfine = 0.6;
  logic       en;
  logic       range_sel;
  logic [2:0] code;
  real        out;
  real        idd;

  hp_frontend_model dut (
    .IIN(iin), .VDD(vdd), .VFINE(vfine),
    .EN(en), .RANGE(range_sel), .CODE(code),
    .OUT(out), .IDD(idd)
  );

  integer failures = 0;

  // parameters from the model's file
  real vq_v, c_unit_min_f, c_unit_span_f, v_mid_v, v_width_v;
  real idd_on_a, idd_off_a, t_start_s;
  real vdd_v, servo_entry_us, servo_tau_us, servo_window_us;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0t: %s", $realtime, message);
  endtask

  task automatic read_params;
    reg [8*1024-1:0] path;
    reg [8*1024-1:0] line;
    reg [8*64-1:0]   key;
    real             value;
    integer          file, fields, found;
    found = 0;
    if (!$value$plusargs("hp_params=%s", path))
      path = "model/params/tt.txt";
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cannot open the parameter file %0s", path);
    while ($fgets(line, file) > 0) begin
      fields = $sscanf(line, "%s %f", key, value);
      if (fields == 2) begin
        case (key)
          "vq_v":            begin vq_v = value;             found |= 1 << 0; end
          "c_unit_min_f":    begin c_unit_min_f = value;     found |= 1 << 1; end
          "c_unit_span_f":   begin c_unit_span_f = value;    found |= 1 << 2; end
          "v_mid_v":         begin v_mid_v = value;          found |= 1 << 3; end
          "v_width_v":       begin v_width_v = value;        found |= 1 << 4; end
          "idd_on_a":        begin idd_on_a = value;         found |= 1 << 5; end
          "idd_off_a":       begin idd_off_a = value;        found |= 1 << 6; end
          "t_start_s":       begin t_start_s = value;        found |= 1 << 7; end
          "vdd_v":           begin vdd_v = value;            found |= 1 << 8; end
          "servo_entry_us":  begin servo_entry_us = value;   found |= 1 << 9; end
          "servo_tau_us":    begin servo_tau_us = value;     found |= 1 << 10; end
          "servo_window_us": begin servo_window_us = value;  found |= 1 << 11; end
          default: ;
        endcase
      end
    end
    $fclose(file);
    if (found != 12'hfff)
      $fatal(1, "%0s lacks keys the bench needs (found mask %b)", path, found[11:0]);
  endtask

  function automatic real c_unit(input real v);
    real limited;
    limited = v < 0.0 ? 0.0 : (v > vdd ? vdd : v);
    return c_unit_min_f + c_unit_span_f * (1.0 + $tanh((limited - v_mid_v) / v_width_v)) / 2.0;
  endfunction

  // OUT with no input once the servo's window has ended
  function automatic real out_held();
    real target;
    target = 0.5 * vdd_v;
    return target + (vq_v - target) * $exp(-(servo_window_us - servo_entry_us) / servo_tau_us);
  endfunction

  function automatic bit near(input real value, input real expected, input real tolerance);
    // false for NaN as well
    return (value - expected <= tolerance) && (expected - value <= tolerance);
  endfunction

  // decoder and bank against the truth table
  task automatic check_state(input logic en_value, input logic range_value, input logic [2:0] code_value);
    logic [3:0] sel_expected;
    integer     units_expected;
    real        bank_expected;
    string      where;

    sel_expected   = (en_value & range_value) ? {1'b1, code_value} : 4'b0000;
    units_expected = (en_value & range_value) ? 8 + code_value : 0;
    bank_expected  = units_expected * c_unit(vfine);
    where = $sformatf("EN=%b RANGE=%b CODE=%b", en_value, range_value, code_value);

    if (dut.decoder.SEL !== sel_expected)
      fail($sformatf("%s: SEL=%b, expected %b", where, dut.decoder.SEL, sel_expected));
    if (dut.decoder.EN_B !== ~en_value)
      fail($sformatf("%s: EN_B=%b, expected %b", where, dut.decoder.EN_B, ~en_value));
    if (dut.units !== units_expected)
      fail($sformatf("%s: units=%0d, expected %0d", where, dut.units, units_expected));
    if (!near(dut.c_bank, bank_expected, 1e-6 * bank_expected + 1e-18))
      fail($sformatf("%s: c_bank=%g F, expected %g F", where, dut.c_bank, bank_expected));

    if (en_value) begin
      if (!near(idd, idd_on_a, 1e-6 * idd_on_a))
        fail($sformatf("%s: IDD=%g A, expected idd_on_a=%g A", where, idd, idd_on_a));
      if (!near(out, out_held(), 1e-3))
        fail($sformatf("%s: OUT=%g V, expected the servo's held %g V with no input", where, out,
                       out_held()));
    end else begin
      if (!near(idd, idd_off_a, 1e-6 * idd_off_a))
        fail($sformatf("%s: IDD=%g A, expected idd_off_a=%g A", where, idd, idd_off_a));
      if (out != 0.0)
        fail($sformatf("%s: OUT=%g V, expected 0 in power-down", where, out));
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    read_params();

    // reset: EN low with the other inputs unknown
    en = 1'b0;
    range_sel = 1'bx;
    code = 3'bxxx;
    #5;
    for (int k = 0; k < 4; k++)
      if (dut.decoder.SEL[k] !== 1'b0)
        fail($sformatf("reset: SEL[%0d]=%b with EN low", k, dut.decoder.SEL[k]));
    if (dut.decoder.EN_B !== 1'b1)
      fail($sformatf("reset: EN_B=%b with EN low", dut.decoder.EN_B));
    if (out != 0.0)
      fail($sformatf("reset: OUT=%g V with EN low", out));
    if (dut.units !== 0)
      fail($sformatf("reset: units=%0d with EN low", dut.units));

    // power-down, every RANGE and CODE
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 8; c++) begin
        range_sel = r;
        code = c;
        #2;
        check_state(1'b0, r, c);
      end

    // EN rises, OUT held at 0 through start-up
    range_sel = 1'b0;
    code = 3'b000;
    en = 1'b1;
    #(t_start_s * 0.5e9);
    if (out != 0.0)
      fail($sformatf("start-up: OUT=%g V before t_start_s", out));

    // every SEL low through the servo's window, whatever RANGE and CODE ask
    range_sel = 1'b1;
    code = 3'b111;
    #(t_start_s * 0.5e9);
    if (dut.decoder.SEL !== 4'b0000)
      fail($sformatf("servo window: SEL=%b with RANGE high", dut.decoder.SEL));
    if (dut.units !== 0)
      fail($sformatf("servo window: units=%0d with RANGE high", dut.units));
    #(servo_window_us * 1e3 - t_start_s * 1e9 + 50);

    // running, every RANGE and CODE
    for (int r = 0; r < 2; r++)
      for (int c = 0; c < 8; c++) begin
        range_sel = r;
        code = c;
        #2;
        check_state(1'b1, r, c);
      end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
