`timescale 1ns/1ps

// d_cosim takes one input and one output vector, each packed in port order (MSB first on the bench):
// inputs = {restart, meter[19:0]},
// pins = {strobe, test_en, test_side, test_sel, trim[4:0], done, fault, status[3:0], dac[16:0]}.
// dac is a two's complement code around the bench's idle level of vtest (vcmi), because d_cosim holds
// every output at zero through the operating point and until the first change of the vector.
// Every phase starts 15 ns past a multiple of 20 ns, so each reading falls 2 ns before an edge of the
// bench's 5 MHz clock (95 ns + k*100 ns), and the plates' ramps start whole clock periods apart. The clock's
// feedthrough then lands on the same readings of both plates and cancels in e.
// strobe tracks the meter's sample-and-hold for TrackNs and holds HoldNs before each reading, so every
// reading is the output at one instant of its step and the meter's bits stand still when it is taken.
// The meter reads the output that follows the floating node, against vcmo, so both sides rise on an up leg.
// Test mode is entered only at StartNs plus whole clock periods, where clk is high, so every side starts
// from track with x at vcmx and f at vcmo.
module mudth_tester #(
  parameter real StartNs = 1400.0,
  parameter real ClockNs = 200.0,
  parameter real ExitNs = 380.0,
  parameter real EntryNs = 175.0,
  parameter real SwitchNs = 240.0,
  parameter real BottomNs = 400.0,
  parameter real SelectNs = 280.0,
  parameter real StepNs = 20.0,
  parameter real LeadNs = 2.0,
  parameter real TrackNs = 4.0,
  parameter real HoldNs = 2.0,
  parameter int DriftSteps = 6,
  parameter int RampSteps = 18,
  parameter int Triangles = 3,
  parameter int SkipSteps = 3,
  parameter int StepCodes = 2000,
  parameter real DacLsb = 12.5e-6,
  parameter real MeterLsb = 2.0e-6,
  parameter real Gain = 0.47,
  parameter real Lsb = 0.000935,
  parameter bit Report = 1'b1,
  parameter bit Trace = 1'b0
) (
  input wire restart,
  input wire [fgmt_calc::MeterBits-1:0] meter,
  output wire [31:0] pins
);
  import fgmt_calc::*;

  localparam int DacBits = 17;
  localparam int RampStart = -(RampSteps - 1) * StepCodes / 2;
  localparam real Expected = Gain * StepCodes * DacLsb / MeterLsb;

  logic strobe = 1'b0;
  logic test_en = 1'b0;
  logic test_side = 1'b0;
  logic test_sel = 1'b0;
  logic [Bits-1:0] trim = '0;
  logic done = 1'b0;
  logic fault = 1'b0;
  logic [3:0] status_pins = 4'd0;
  logic [DacBits-1:0] dac = '0;

  assign pins = {strobe, test_en, test_side, test_sel, trim, done, fault, status_pins, dac};

  real drift, cs_up, cs_down, cf_up, cf_down;
  real error_p, error_n_mid, error_n_code, step;
  real left;
  real origin = 0.0;
  real leg [RampSteps];
  int dropped = 0;
  int first, final_code;

  // one meter reading per DAC step, at the same place near the end of every step
  task automatic take_reading(input string phase, input int index, output logic [MeterBits-1:0] reading);
    #(StepNs - LeadNs - HoldNs - TrackNs);
    strobe = 1'b1;
    #(TrackNs);
    strobe = 1'b0;
    #(HoldNs);
    reading = meter;
    if (Trace)
      $display("fgmt_trace %s %0d %.1f %.1f", phase, index, $realtime, reading_value(reading));
    #(LeadNs);
  endtask

  task automatic hold_phase(output real slope, inout int status);
    logic [MeterBits-1:0] reading;
    int count, index, check;
    real sum_t, sum_y, sum_tt, sum_ty;
    clear_fit(count, sum_t, sum_y, sum_tt, sum_ty);
    for (index = 0; index < DriftSteps; index = index + 1) begin
      take_reading("hold", index, reading);
      check = reading_status(reading, reading, 1'b0);
      if (status == Ok)
        status = check;
      add_sample(index, reading_value(reading), count, sum_t, sum_y, sum_tt, sum_ty);
    end
    slope = fit_slope(count, sum_t, sum_y, sum_tt, sum_ty);
  endtask

  // The top level is held for two steps, so both legs start from a plateau and drop their first SkipSteps
  // readings alike.
  task automatic ramp_phase(input bit falling, output real slope, inout int status);
    logic [MeterBits-1:0] reading, previous;
    int index, check;
    previous = 'x;
    for (index = 0; index < RampSteps; index = index + 1) begin
      dac = RampStart + (falling ? RampSteps - 1 - index : index) * StepCodes;
      take_reading(falling ? "down" : "up", index, reading);
      leg[index] = reading_value(reading);
      if (index >= SkipSteps) begin
        check = reading_status(reading, previous, index > SkipSteps);
        if (status == Ok)
          status = check;
      end
      previous = reading;
    end
    // refit once without a glitch
    fit_leg(slope, index);
    if (index >= 0) begin
      dropped = dropped + 1;
      if (Trace)
        $display("fgmt_trace dropped %0d %.1f", index, leg[index]);
      leg_slope(index, slope);
    end
  endtask

  // least-squares slope of the leg's readings past SkipSteps, less the one at skip
  task automatic leg_slope(input int skip, output real slope);
    int count;
    real sum_t, sum_y, sum_tt, sum_ty;
    clear_fit(count, sum_t, sum_y, sum_tt, sum_ty);
    for (int index = SkipSteps; index < RampSteps; index++)
      if (index != skip)
        add_sample(index, leg[index], count, sum_t, sum_y, sum_tt, sum_ty);
    slope = fit_slope(count, sum_t, sum_y, sum_tt, sum_ty);
  endtask

  // slope of the whole leg, and the reading that stands out from its line as a glitch, or -1
  task automatic fit_leg(output real slope, output int worst);
    int count;
    real sum_t, sum_y, sum_tt, sum_ty, intercept, distance, largest, second;
    clear_fit(count, sum_t, sum_y, sum_tt, sum_ty);
    for (int index = SkipSteps; index < RampSteps; index++)
      add_sample(index, leg[index], count, sum_t, sum_y, sum_tt, sum_ty);
    slope = fit_slope(count, sum_t, sum_y, sum_tt, sum_ty);
    intercept = fit_intercept(count, sum_t, sum_y, sum_tt, sum_ty);
    worst = -1;
    largest = 0.0;
    second = 0.0;
    for (int index = SkipSteps; index < RampSteps; index++) begin
      distance = leg[index] - intercept - slope * index;
      if (distance < 0.0)
        distance = -distance;
      if (distance > largest) begin
        second = largest;
        largest = distance;
        worst = index;
      end else if (distance > second) begin
        second = distance;
      end
    end
    if (!(is_finite(slope) && is_outlier(largest, second, slope)))
      worst = -1;
  endtask

  // Each plate is ramped up and back down over the same codes. The sides are switched only with vtest at
  // rest and the meter settled, because the node that starts floating keeps the level it had at the switch.
  task automatic enter_test(input logic side);
    test_side = side;
    test_en = 1'b1;
    #(EntryNs);
  endtask

  task automatic leave_test();
    dac = '0;
    test_sel = 1'b0;
    test_en = 1'b0;
  endtask

  // normal mode for at least ExitNs from the last exit, up to the next entry instant
  task automatic wait_for_entry(input real left);
    real now, start, next;
    now = $realtime;
    start = origin + StartNs;
    next = start + $ceil((left + ExitNs - start) / ClockNs) * ClockNs;
    #(next - now);
  endtask

  // Each plate is ramped as Triangles triangles in a row, and its up and down slopes are the means over its
  // legs, so the triangles average the noise that every reading carries.
  task automatic ramp_plate(output real up, output real down, inout int status);
    real slope;
    up = 0.0;
    down = 0.0;
    for (int triangle = 0; triangle < Triangles; triangle++) begin
      ramp_phase(1'b0, slope, status);
      up = up + slope / Triangles;
      ramp_phase(1'b1, slope, status);
      down = down + slope / Triangles;
    end
  endtask

  // at least SelectNs after test_sel switches, and whole clock periods after the start of the Cs ramps
  function automatic real select_wait();
    real ramps;
    ramps = 2.0 * Triangles * RampSteps * StepNs;
    return $ceil((ramps + SelectNs) / ClockNs) * ClockNs - ramps;
  endfunction

  task automatic measure_side(output real hold, output real up_cs, output real down_cs,
                              output real up_cf, output real down_cf, output int status);
    real drift_before, drift_after;
    status = Ok;
    #(SwitchNs);
    hold_phase(drift_before, status);

    // the meter's filter settles from the step to the bottom code before the first reading of a ramp
    dac = RampStart;
    #(BottomNs);
    ramp_plate(up_cs, down_cs, status);

    // bp and f swap with vtest at the bottom code, so x does not move
    test_sel = 1'b1;
    #(select_wait());
    ramp_plate(up_cf, down_cf, status);

    dac = '0;
    test_sel = 1'b0;
    #(SwitchNs);
    hold_phase(drift_after, status);
    hold = (drift_before + drift_after) / 2.0;
  endtask

  function automatic real volts_per_us(input real slope);
    return slope * MeterLsb / (StepNs * 1.0e-3);
  endfunction

  task automatic show_side(input string side, input real error);
    if (!Report)
      return;
    $display("fgmt_sd_%s = %.6g", side, volts_per_us(drift));
    $display("fgmt_s1_%s = %.6g", side, volts_per_us(triangle_slope(cs_up, cs_down, drift)));
    $display("fgmt_s2_%s = %.6g", side, volts_per_us(triangle_slope(cf_up, cf_down, drift)));
    $display("fgmt_e_%s_pct = %.6g", side, 100.0 * error + 0.0);
  endtask

  task automatic test_side_at(input logic side, input real expected, output real error, output int status);
    enter_test(side);
    measure_side(drift, cs_up, cs_down, cf_up, cf_down, status);
    leave_test();
    left = $realtime;
    error = not_a_number();
    if (status == Ok)
      judge_side(cs_up, cs_down, cf_up, cf_down, drift, expected, status, error);
  endtask

  task automatic trim_sequence(output int status);
    #(StartNs);

    test_side_at(1'b0, Expected, error_p, status);
    show_side("p", error_p);
    if (status != Ok)
      return;

    wait_for_entry(left);
    test_side_at(1'b1, Expected, error_n_mid, status);
    show_side("n", error_n_mid);
    if (status != Ok)
      return;

    first_code(error_p, error_n_mid, Lsb, status, first);
    if (status != Ok)
      return;
    if (Report)
      $display("fgmt_first_code = %0d", first);

    trim = first;
    wait_for_entry(left);
    test_side_at(1'b1, Expected, error_n_code, status);
    show_side("trim", error_n_code);
    if (status != Ok)
      return;

    refine_code(error_p, error_n_mid, error_n_code, first, Lsb, status, final_code, step);
    if (Report)
      $display("fgmt_step_pct = %.6g", 100.0 * step);
    if (status != Ok)
      return;
    trim = final_code;
  endtask

  int result;

  task automatic run_sequence();
    // a change at time zero sends the whole vector, mid code included, to the bench
    trim = MidCode;
    trim_sequence(result);

    // a refused part keeps mid code and leaves test mode flagged
    if (result != Ok)
      trim = MidCode;
    test_en = 1'b0;
    test_side = 1'b0;
    test_sel = 1'b0;
    dac = '0;
    status_pins = result;
    fault = result != Ok;
    done = 1'b1;
    if (Report)
      $display("fgmt_status = %0d", result);
    if (Report)
      $display("fgmt_dropped = %0d", dropped);
    if (Report && result == Ok)
      $display("fgmt_code = %0d", trim);
  endtask

  task automatic rest();
    strobe = 1'b0;
    test_en = 1'b0;
    test_side = 1'b0;
    test_sel = 1'b0;
    trim = MidCode;
    done = 1'b0;
    fault = 1'b0;
    status_pins = 4'd0;
    dac = '0;
    dropped = 0;
  endtask

  // Every time of the sequence counts from origin, the start of the run or the fall of restart. A fall at a
  // whole number of clock periods therefore still enters test mode where clk is high.
  initial forever begin
    origin = $realtime;
    fork
      run_sequence();
    join_none
    wait (restart);
    disable fork;
    rest();
    wait (!restart);
  end

endmodule
