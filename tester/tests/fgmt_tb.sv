`timescale 1ns/1ps

module fgmt_case #(
  parameter real CsP = 2.0e-12,
  parameter real StepF = 1.87e-15,
  parameter real Drift = 0.0,
  parameter real DriftRise = 0.0,
  parameter bit OpenT2 = 1'b0,
  parameter bit Stuck = 1'b0,
  parameter bit Invert = 1'b0,
  parameter int StuckHigh = -1,
  parameter real GlitchNs = -100.0
) (
  output wire done,
  output wire fault,
  output wire [3:0] status,
  output wire [4:0] code,
  output logic written = 1'b0
);
  wire [fgmt_calc::MeterBits-1:0] meter;
  wire [31:0] pins;

  mudth_tester #(.Report(1'b0)) tester (.restart(1'b0), .meter(meter), .pins(pins));

  // Cs_n at code 16 equals Cf, and every case but the step cases has the nominal step
  fgmt_plant #(
    .CsP(CsP), .CsN0(2.0e-12 - 16 * StepF), .StepF(StepF), .DriftP(Drift), .DriftN(-Drift),
    .DriftRise(DriftRise), .OpenT2(OpenT2), .Stuck(Stuck), .Invert(Invert), .StuckHigh(StuckHigh),
    .GlitchNs(GlitchNs)
  ) plant (.pins(pins), .meter(meter));

  assign done = pins[22];
  assign fault = pins[21];
  assign status = pins[20:17];
  assign code = pins[27:23];

  always @(code)
    if (code !== fgmt_calc::MidCode)
      written = 1'b1;
endmodule

module fgmt_tb;
  import fgmt_calc::*;

  localparam real Lsb = 0.000935;
  localparam real Cf = 2.0e-12;
  localparam real Step = Lsb * Cf;
  localparam real Expected = 5875.0;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed = passed + 1;
    end else begin
      failed = failed + 1;
      $display("FAIL %s", name);
    end
  endtask

  function automatic bit near(input real value, input real target, input real tolerance);
    return value - target <= tolerance && target - value <= tolerance;
  endfunction

  // sequence cases
  wire [16:0] done, fault;
  wire [3:0] status [17];
  wire [4:0] code [17];
  wire [16:0] written;

  fgmt_case #(.CsP(Cf)) matched (done[0], fault[0], status[0], code[0], written[0]);
  fgmt_case #(.CsP(1.003 * Cf)) p_large (done[1], fault[1], status[1], code[1], written[1]);
  fgmt_case #(.CsP(0.997 * Cf)) n_large (done[2], fault[2], status[2], code[2], written[2]);
  fgmt_case #(.CsP(Cf + 4.3 * 1.12 * Step), .StepF(1.12 * Step)) step_high (done[3], fault[3], status[3], code[3],
                                                                              written[3]);
  fgmt_case #(.CsP(Cf + 4.7 * 0.88 * Step), .StepF(0.88 * Step)) step_low (done[4], fault[4], status[4], code[4],
                                                                             written[4]);
  fgmt_case #(.CsP(1.003 * Cf), .Drift(2.0e-5)) drift (done[5], fault[5], status[5], code[5], written[5]);
  fgmt_case #(.OpenT2(1'b1), .Drift(2.0e-6)) open_t2 (done[6], fault[6], status[6], code[6], written[6]);
  fgmt_case #(.Stuck(1'b1)) stuck (done[7], fault[7], status[7], code[7], written[7]);
  fgmt_case #(.Invert(1'b1)) inverted (done[8], fault[8], status[8], code[8], written[8]);
  fgmt_case #(.CsP(1.025 * Cf)) too_large (done[9], fault[9], status[9], code[9], written[9]);
  fgmt_case #(.CsP(1.015 * Cf)) code_high (done[10], fault[10], status[10], code[10], written[10]);
  fgmt_case #(.CsP(0.984 * Cf)) code_low (done[11], fault[11], status[11], code[11], written[11]);
  fgmt_case #(.CsP(1.0001 * Cf)) near_mid (done[12], fault[12], status[12], code[12], written[12]);
  fgmt_case #(.CsP(1.003 * Cf), .DriftRise(2.0e-9)) drift_rise (done[13], fault[13], status[13], code[13],
                                                               written[13]);
  fgmt_case #(.CsP(1.003 * Cf), .GlitchNs(18233.0)) glitch_n (done[14], fault[14], status[14], code[14], written[14]);
  fgmt_case #(.CsP(1.003 * Cf), .GlitchNs(2433.0)) glitch_p (done[15], fault[15], status[15], code[15], written[15]);
  fgmt_case #(.CsP(0.998 * Cf), .StuckHigh(4)) stuck_bit (done[16], fault[16], status[16], code[16], written[16]);

  task automatic expect_trim(input int index, input string name, input int target);
    check(!fault[index] && status[index] == Ok && code[index] == target, {name, " trims to its code"});
    if (code[index] != target)
      $display("  %s: code %0d, expected %0d, status %0d", name, code[index], target, status[index]);
  endtask

  task automatic expect_refusal(input int index, input string name, input int reason, input int other = -1);
    check(fault[index] && (status[index] == reason || status[index] == other), {name, " is refused for its reason"});
    check(!written[index] && code[index] == MidCode, {name, " writes no code"});
    if (status[index] != reason)
      $display("  %s: status %0d, expected %0d", name, status[index], reason);
  endtask

  // calculation cases
  int count, status_value, code_value, refined;
  real sum_t, sum_y, sum_tt, sum_ty, slope, error, step;

  // legs of a triangle whose plateaus move by s1 and s2 a step, with ramp_drift added while ramping and
  // still_drift measured at rest
  task automatic judge_slopes(input real s1, input real s2, input real ramp_drift, input real still_drift,
                              input real expected);
    judge_side(s1 + ramp_drift, -s1 + ramp_drift, s2 + ramp_drift, -s2 + ramp_drift, still_drift, expected,
               status_value, error);
  endtask

  task automatic fit_line(input real offset, input real rate, input int points, output real fitted);
    int index;
    clear_fit(count, sum_t, sum_y, sum_tt, sum_ty);
    for (index = 0; index < points; index = index + 1)
      add_sample(index, offset + rate * index, count, sum_t, sum_y, sum_tt, sum_ty);
    fitted = fit_slope(count, sum_t, sum_y, sum_tt, sum_ty);
  endtask

  function automatic real matched_p_large_error();
    return p_large.tester.error_p;
  endfunction

  initial begin
    // slope fit
    fit_line(-1234.0, 4993.75, 33, slope);
    check(near(slope, 4993.75, 1e-6), "fit returns a rising ramp's slope");
    fit_line(5000.0, -4993.75, 33, slope);
    check(near(slope, -4993.75, 1e-6), "fit returns a falling ramp's slope");
    fit_line(7.0, 0.0, 25, slope);
    check(near(slope, 0.0, 1e-9), "fit of a still reading is zero");
    fit_line(0.0, 1.0, 1, slope);
    check(!is_finite(slope), "one sample gives no slope");

    // drift subtraction and ratio error
    judge_slopes(-1.01 * Expected, -Expected, 50.0, 50.0, -Expected);
    check(status_value == Ok && near(error, 2.0 * 0.01 / 2.01, 1e-12), "s1 above s2 gives a positive error");
    judge_slopes(-Expected, -1.01 * Expected, 0.0, 0.0, -Expected);
    check(status_value == Ok && near(error, -2.0 * 0.01 / 2.01, 1e-12), "s2 above s1 gives a negative error");
    judge_slopes(Expected, 1.002 * Expected, 0.0, 0.0, Expected);
    check(status_value == Ok && near(error, -2.0 * 0.002 / 2.002, 1e-12), "side n ratio error");

    // sign and magnitude refusals
    judge_slopes(Expected, Expected, 0.0, 0.0, -Expected);
    check(status_value == WrongSign, "both slopes of the wrong sign are refused");
    judge_slopes(-Expected, Expected, 0.0, 0.0, -Expected);
    check(status_value == WrongSign, "cf slope of the wrong sign is refused");
    judge_slopes(Expected, -Expected, 0.0, 0.0, -Expected);
    check(status_value == WrongSign, "cs slope of the wrong sign is refused");
    judge_slopes(-Expected, 0.0, 0.0, 0.0, -Expected);
    check(status_value == WrongSign, "zero cf slope is refused");
    judge_slopes(0.0, -Expected, 0.0, 0.0, -Expected);
    check(status_value == WrongSign, "zero cs slope is refused");
    judge_slopes(0.0, 0.0, -Expected, -Expected, -Expected);
    check(status_value == WrongSign, "a drift equal to the ramp is refused");
    judge_slopes(0.0, 0.0, -Expected, 0.0, -Expected);
    check(status_value == WrongSign, "a ramp that does not act is refused when no drift was seen at rest");
    judge_side(-Expected, 0.0, -Expected, Expected, 0.0, -Expected, status_value, error);
    check(status_value == WrongSign, "a down leg that does not move is refused");
    judge_side(-Expected, 1.5 * Expected, -Expected, Expected, 0.0, -Expected, status_value, error);
    check(status_value == Magnitude, "a down leg 50% large is refused");
    judge_slopes(-2.0 * Expected, -2.0 * Expected, 0.0, 0.0, -Expected);
    check(status_value == Magnitude, "slopes twice the expected are refused");
    judge_slopes(-0.5 * Expected, -0.5 * Expected, 0.0, 0.0, -Expected);
    check(status_value == Magnitude, "slopes half the expected are refused");
    judge_slopes(-1.25 * Expected, -1.25 * Expected, 0.0, 0.0, -Expected);
    check(status_value == Ok, "slopes 25% high are taken");
    judge_slopes(-1.05 * Expected, -Expected, 0.0, 0.0, -Expected);
    check(status_value == RatioTooLarge, "a ratio error of 4.9% is refused");
    judge_slopes(not_a_number(), -Expected, 0.0, 0.0, -Expected);
    check(status_value == NotANumber, "a slope that is not a number is refused");
    judge_slopes(-Expected, -Expected, 0.0, not_a_number(), -Expected);
    check(status_value == NotANumber, "a drift that is not a number is refused");
    check(!is_finite(ratio_error(Expected, -Expected)), "opposite slopes give no ratio error");

    // drift that the still window does not see
    judge_slopes(-1.01 * Expected, -Expected, 0.03 * Expected, 0.0, -Expected);
    check(status_value == Ok && near(error, 2.0 * 0.01 / 2.01, 1e-12), "a drift present only while ramping cancels");
    judge_side(-1.01 * Expected + 200.0, 1.01 * Expected + 200.0, -Expected - 200.0, Expected - 200.0, 0.0, -Expected,
               status_value, error);
    check(status_value == Ok && near(error, 2.0 * 0.01 / 2.01, 1e-12), "a drift that differs between the plates cancels");
    judge_side(-1.01 * Expected, 1.01 * Expected + 20.0, -Expected + 40.0, Expected + 60.0, 0.0, -Expected,
               status_value, error);
    check(status_value == Ok && near(error, 2.0 * 0.01 / 2.01, 2e-5), "a drift rising through the ramps cancels");

    // meter readings
    check(reading_status(20'd1000, 20'd1000, 1'b1) == StuckMeter, "a repeated reading on a ramp is refused");
    check(reading_status(20'd1000, 20'd1000, 1'b0) == Ok, "a repeated reading while holding is taken");
    check(reading_status(20'd1001, 20'd1000, 1'b1) == Ok, "a moving reading is taken");
    check(reading_status(20'bx, 20'd1000, 1'b1) == UnknownMeter, "an unknown reading is refused");
    check(near(reading_value(20'd524288), 0.0, 0.0), "mid scale reads zero");
    check(near(reading_value(20'd0), -524288.0, 0.0), "bottom of scale reads negative");

    // meter glitches
    check(is_outlier(33000.0, 4000.0, 10700.0), "a reading three steps off the line is a glitch");
    check(!is_outlier(33000.0, 14000.0, 10700.0), "a reading that does not stand out from the rest is kept");
    check(!is_outlier(5000.0, 100.0, 10700.0), "a reading under half a step off is kept");
    check(is_outlier(5000.0, 100.0, -9000.0), "half a step counts on a falling leg too");

    // first code
    first_code(3.2 * Lsb, 0.0, Lsb, status_value, code_value);
    check(status_value == Ok && code_value == 19, "side p large asks for a higher code");
    first_code(0.0, 3.2 * Lsb, Lsb, status_value, code_value);
    check(status_value == Ok && code_value == 13, "side n large asks for a lower code");
    first_code(0.0, 0.0, Lsb, status_value, code_value);
    check(status_value == Ok && code_value == 16, "matched sides keep mid code");
    first_code(16.2 * Lsb, 0.0, Lsb, status_value, code_value);
    check(status_value == CodeRange && code_value == MidCode, "a request for code 32 is refused");
    first_code(-17.2 * Lsb, 0.0, Lsb, status_value, code_value);
    check(status_value == CodeRange && code_value == MidCode, "a request for code -1 is refused");
    first_code(15.4 * Lsb, 0.0, Lsb, status_value, code_value);
    check(status_value == Ok && code_value == 31, "code 31 is taken");
    first_code(-15.6 * Lsb, 0.0, Lsb, status_value, code_value);
    check(status_value == Ok && code_value == 0, "code 0 is taken");
    first_code(not_a_number(), 0.0, Lsb, status_value, code_value);
    check(status_value == NotANumber && code_value == MidCode, "an error that is not a number gives no code");

    // step 12% above and below nominal
    first_code(4.3 * 1.12 * Lsb, 0.0, Lsb, status_value, code_value);
    check(code_value == 21, "a step 12% high first asks for one code too many");
    refine_code(4.3 * 1.12 * Lsb, 0.0, 5 * 1.12 * Lsb, 21, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 20 && near(step, 1.12 * Lsb, 1e-12), "a step 12% high is corrected");
    first_code(4.7 * 0.88 * Lsb, 0.0, Lsb, status_value, code_value);
    check(code_value == 20, "a step 12% low first asks for one code too few");
    refine_code(4.7 * 0.88 * Lsb, 0.0, 4 * 0.88 * Lsb, 20, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 21 && near(step, 0.88 * Lsb, 1e-12), "a step 12% low is corrected");
    refine_code(-4.3 * 1.12 * Lsb, 0.0, -5 * 1.12 * Lsb, 11, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 12, "a step 12% high is corrected below mid code");
    refine_code(3.2 * Lsb, 0.0, 3 * Lsb, 19, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 19, "a right code is kept");
    refine_code(0.7 * Lsb, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 17 && near(step, Lsb, 0.0), "mid code steps with the nominal step");
    refine_code(0.62 * Lsb, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 16, "a residual of 0.62 step stays, short of the margin");
    refine_code(-0.68 * Lsb, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 15, "a residual of -0.68 step moves down, past the margin");
    refine_code(0.7 * Lsb, -0.2 * Lsb, 0.1 * Lsb, 16, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 17, "at mid code the residual takes both readings of side n, not the last");
    refine_code(0.7 * Lsb, 0.1 * Lsb, -0.2 * Lsb, 16, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 17, "at mid code the residual takes both readings of side n, not the first");
    refine_code(5.2 * Lsb, 0.0, -5 * Lsb, 21, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a code that moves side n the wrong way is refused");
    refine_code(1.2 * Lsb, 0.0, 2.6 * Lsb, 17, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a step of 2.6 nominal over one code is refused");
    refine_code(1.2 * Lsb, 0.0, 2.4 * Lsb, 17, Lsb, status_value, refined, step);
    check(status_value == Ok && near(step, Lsb, 0.0), "a step of 2.4 nominal over one code is taken, with the nominal step");
    refine_code(-1.2 * Lsb, 0.0, 0.6 * Lsb, 15, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a step of -0.6 nominal over one code is refused");
    refine_code(2.2 * Lsb, 0.0, 3.6 * Lsb, 18, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a step of 1.8 nominal over two codes is refused");
    refine_code(2.2 * Lsb, 0.0, 3.4 * Lsb, 18, Lsb, status_value, refined, step);
    check(status_value == Ok, "a step of 1.7 nominal over two codes is taken");
    refine_code(-3.0 * Lsb, 0.0, -1.4 * Lsb, 13, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a step of 0.47 nominal over three codes is refused");
    refine_code(0.0026, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a residual of 0.26 % at the first code is refused");
    refine_code(-0.0026, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a residual of -0.26 % at the first code is refused");
    refine_code(0.0024, 0.0, 0.0, 16, Lsb, status_value, refined, step);
    check(status_value == Ok, "a residual of 0.24 % at the first code is taken");
    refine_code(4.2 * Lsb, 0.0, 0.0, 20, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a code four steps from mid that does not move side n is refused");
    refine_code(-4.2 * Lsb, 0.0, 0.0, 12, Lsb, status_value, refined, step);
    check(status_value == BadStep, "a code four steps under mid that does not move side n is refused");
    refine_code(4.95 * Lsb, 0.0, 4.2 * Lsb, 19, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 20 && near(step, Lsb, 0.0),
          "a code three steps from mid steps with the nominal step, not the measured one");
    refine_code(-4.95 * Lsb, 0.0, -4.2 * Lsb, 13, Lsb, status_value, refined, step);
    check(status_value == Ok && refined == 12 && near(step, Lsb, 0.0),
          "a code three steps under mid steps with the nominal step");
    refine_code(15.9 * Lsb, 0.0, 15.0 * Lsb, 31, Lsb, status_value, refined, step);
    check(status_value == CodeRange, "a step to code 32 is refused");
    refine_code(-16.9 * Lsb, 0.0, -16.0 * Lsb, 0, Lsb, status_value, refined, step);
    check(status_value == CodeRange, "a step to code -1 is refused");

    wait (&done);
    expect_trim(0, "matched", 16);
    expect_trim(1, "side p 0.3% large", 19);
    expect_trim(2, "side n 0.3% large", 13);
    expect_trim(3, "step 12% high", 20);
    expect_trim(4, "step 12% low", 21);
    expect_trim(5, "drift", 19);
    expect_refusal(6, "open T2", WrongSign, Magnitude);
    expect_refusal(7, "stuck meter", StuckMeter);
    expect_refusal(8, "inverted meter", WrongSign);
    expect_refusal(9, "ratio error 2.5%", RatioTooLarge);
    expect_refusal(10, "request for code 32", CodeRange);
    expect_refusal(11, "request for code -1", CodeRange);
    expect_trim(12, "near mid code", 16);
    expect_trim(13, "drift rising through the ramps", 19);
    expect_trim(14, "a glitch on side n's Cf up leg", 19);
    expect_trim(15, "a glitch on side p's Cs up leg", 19);
    // the first code reaches the pins before side n is read at it, and the refusal takes it back to 16
    check(fault[16] && status[16] == BadStep && code[16] == MidCode,
          "bit 4 of side n stuck high at first code 14 is refused and left at mid code");
    check(near(glitch_p.tester.error_p, matched_p_large_error(), 1e-6), "a glitch leaves e_p as it was");
    // each glitch lands on a reading of its leg (index 4), and that reading alone is left out
    check(glitch_p.tester.dropped == 1 && glitch_n.tester.dropped == 1 && p_large.tester.dropped == 0,
          "each glitch is the one reading left out");
    check(near(drift_rise.tester.error_p, 2.0 * 0.003 / 2.003, 2e-5) && near(drift_rise.tester.error_n_mid, 0.0, 2e-5),
          "drift rising through the ramps does not enter e");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1);
    $finish(0);
  end

  initial begin
    #30000;
    $display("FAIL the sequence did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end
endmodule
