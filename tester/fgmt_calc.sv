`timescale 1ns/1ps

package fgmt_calc;

  localparam int Bits = 5;
  localparam int MidCode = 16;
  localparam int TopCode = 2**Bits - 1;
  localparam int MeterBits = 20;

  // every corrected slope within this fraction of its expected value
  localparam real SlopeTolerance = 0.3;
  localparam real ErrorLimit = 0.02;
  // A measured trim step further than StepTolerance from nominal means the code did not act. Over fewer
  // than three codes the window widens to StepNoise nominal steps over the codes measured, because the two
  // readings of side n carry the test-mode noise. Bit 1 stuck at its mid-code level still moves the step
  // by two nominal steps over one code, and by one over two.
  localparam real StepTolerance = 0.5;
  localparam real StepNoise = 1.5;
  // a residual this large at the first code means the code did not act either
  localparam real ResidualLimit = 0.0025;
  // A step takes part in the prediction only when measured across at least this many codes. Across fewer,
  // the noise of the two readings of side n weighs more than the spread of the steps between codes, and
  // the nominal step stands in.
  localparam int MeasuredCodes = 4;
  // The code moves to a neighbour only where that lowers the predicted residual by more than this share of the
  // nominal step. A reading's noise then seldom moves a part across one of the longest steps, whose far side
  // lies up to 0.12 % away.
  localparam real MoveMargin = 0.3;

  // status codes, also driven on the tester's status pins
  localparam int Ok = 0;
  localparam int NotANumber = 1;
  localparam int WrongSign = 2;
  localparam int Magnitude = 3;
  localparam int RatioTooLarge = 4;
  localparam int CodeRange = 5;
  localparam int StuckMeter = 6;
  localparam int UnknownMeter = 7;
  localparam int BadStep = 8;

  function automatic real not_a_number();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  function automatic bit is_finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  function automatic int round_to_int(input real value);
    return $rtoi($floor(value + 0.5));
  endfunction

  // least squares
  task automatic clear_fit(output int count, output real sum_t, output real sum_y, output real sum_tt,
                           output real sum_ty);
    count = 0;
    sum_t = 0.0;
    sum_y = 0.0;
    sum_tt = 0.0;
    sum_ty = 0.0;
  endtask

  task automatic add_sample(input real t, input real y, inout int count, inout real sum_t, inout real sum_y,
                            inout real sum_tt, inout real sum_ty);
    count = count + 1;
    sum_t = sum_t + t;
    sum_y = sum_y + y;
    sum_tt = sum_tt + t * t;
    sum_ty = sum_ty + t * y;
  endtask

  function automatic real fit_slope(input int count, input real sum_t, input real sum_y, input real sum_tt,
                                    input real sum_ty);
    real spread;
    spread = count * sum_tt - sum_t * sum_t;
    if (count < 2 || !(spread > 0.0))
      return not_a_number();
    return (count * sum_ty - sum_t * sum_y) / spread;
  endfunction

  function automatic real fit_intercept(input int count, input real sum_t, input real sum_y, input real sum_tt,
                                        input real sum_ty);
    return (sum_y - fit_slope(count, sum_t, sum_y, sum_tt, sum_ty) * sum_t) / count;
  endfunction

  // A reading further from a leg's line than OutlierSteps of its step, and OutlierRatio times further than
  // any other reading, is a meter glitch. A smooth bend of the leg never stands out that way.
  localparam real OutlierSteps = 0.5;
  localparam real OutlierRatio = 2.5;

  function automatic bit is_outlier(input real largest, input real second, input real slope);
    return largest > OutlierSteps * (slope < 0.0 ? -slope : slope) && largest > OutlierRatio * second;
  endfunction

  // meter readings
  function automatic real reading_value(input logic [MeterBits-1:0] reading);
    return $itor(reading) - $itor(2**(MeterBits-1));
  endfunction

  function automatic int reading_status(input logic [MeterBits-1:0] reading, input logic [MeterBits-1:0] previous,
                                        input bit ramping);
    if ($isunknown(reading))
      return UnknownMeter;
    if (ramping && reading === previous)
      return StuckMeter;
    return Ok;
  endfunction

  // ratio error of one side
  function automatic real ratio_error(input real s1_corrected, input real s2_corrected);
    real sum;
    sum = s1_corrected + s2_corrected;
    if (!is_finite(s1_corrected) || !is_finite(s2_corrected) || sum == 0.0)
      return not_a_number();
    return 2.0 * (s1_corrected - s2_corrected) / sum;
  endfunction

  function automatic int slope_status(input real slope, input real expected);
    if (!is_finite(slope) || !is_finite(expected) || expected == 0.0)
      return NotANumber;
    if (slope * expected <= 0.0)
      return WrongSign;
    if (slope / expected - 1.0 > SlopeTolerance || 1.0 - slope / expected > SlopeTolerance)
      return Magnitude;
    return Ok;
  endfunction

  // The drift is subtracted from each leg of a triangle, and the slope is half the difference of the legs. A
  // drift that differs between rest and ramp, or that changes linearly in time, adds the same amount to both
  // legs and cancels.
  function automatic real triangle_slope(input real up, input real down, input real drift);
    return ((up - drift) - (down - drift)) / 2.0;
  endfunction

  function automatic int triangle_status(input real up, input real down, input real drift, input real expected);
    int status;
    status = slope_status(up - drift, expected);
    if (status == Ok)
      status = slope_status(drift - down, expected);
    return status;
  endfunction

  task automatic judge_side(input real cs_up, input real cs_down, input real cf_up, input real cf_down,
                            input real drift, input real expected, output int status, output real error);
    real s1_corrected, s2_corrected;
    s1_corrected = triangle_slope(cs_up, cs_down, drift);
    s2_corrected = triangle_slope(cf_up, cf_down, drift);
    error = ratio_error(s1_corrected, s2_corrected);
    status = triangle_status(cs_up, cs_down, drift, expected);
    if (status == Ok)
      status = triangle_status(cf_up, cf_down, drift, expected);
    if (status == Ok && !is_finite(error))
      status = NotANumber;
    if (status == Ok && !(error < ErrorLimit && error > -ErrorLimit))
      status = RatioTooLarge;
  endtask

  // trim code
  task automatic first_code(input real error_p, input real error_n, input real lsb, output int status,
                            output int code);
    real steps;
    int request;
    steps = (error_p - error_n) / lsb;
    code = MidCode;
    if (!is_finite(steps) || !(lsb > 0.0)) begin
      status = NotANumber;
    end else if (steps > TopCode || steps < -TopCode) begin
      status = CodeRange;
    end else begin
      request = MidCode + round_to_int(steps);
      status = (request >= 0 && request <= TopCode) ? Ok : CodeRange;
      if (status == Ok)
        code = request;
    end
  endtask

  // Side n was measured at mid code and again at code; step by one where the step measured between the two
  // readings predicts a residual smaller by MoveMargin. The nominal step stands in for a code within
  // MeasuredCodes of mid code, and at mid code the residual takes the mean of the two readings of side n.
  task automatic refine_code(input real error_p, input real error_n_mid, input real error_n_code, input int code,
                             input real lsb, output int status, output int refined, output real step);
    real residual, best, candidate, measured, tolerance;
    int offset, span;
    refined = code;
    step = lsb;
    status = Ok;
    if (!is_finite(error_p) || !is_finite(error_n_mid) || !is_finite(error_n_code) || !(lsb > 0.0)) begin
      status = NotANumber;
      return;
    end
    if (code != MidCode) begin
      span = (code > MidCode) ? code - MidCode : MidCode - code;
      tolerance = (StepNoise / span > StepTolerance) ? StepNoise / span : StepTolerance;
      measured = (error_n_code - error_n_mid) / (code - MidCode);
      if (!(measured / lsb - 1.0 <= tolerance && 1.0 - measured / lsb <= tolerance)) begin
        step = measured;
        status = BadStep;
        return;
      end
      if (span >= MeasuredCodes)
        step = measured;
    end
    residual = error_p - (code == MidCode ? (error_n_mid + error_n_code) / 2.0 : error_n_code);
    if (!(residual < ResidualLimit && residual > -ResidualLimit)) begin
      status = BadStep;
      return;
    end
    best = ((residual < 0.0) ? -residual : residual) - MoveMargin * lsb;
    for (offset = -1; offset <= 1; offset = offset + 2) begin
      candidate = residual - offset * step;
      if (candidate < 0.0)
        candidate = -candidate;
      if (candidate < best) begin
        best = candidate;
        refined = code + offset;
      end
    end
    if (refined < 0 || refined > TopCode)
      status = CodeRange;
  endtask

endpackage
