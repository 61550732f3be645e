`timescale 1ns/1ps

module reset_tb #(
  parameter int BoundPeriods = 110
);
  localparam real ClockNs = 200.0;
  localparam real Cf = 2.0e-12;
  localparam real StepF = 1.87e-15;
  // inside the Cs triangle of side n at mid code
  localparam real InterruptNs = 9105.0;
  localparam logic [31:0] Idle = {1'b0, 3'b000, 5'd16, 1'b0, 1'b0, 4'd0, 17'd0};

  logic restart = 1'b0;
  wire [fgmt_calc::MeterBits-1:0] meter;
  wire [31:0] pins;

  mudth_tester #(.Report(1'b0)) tester (.restart(restart), .meter(meter), .pins(pins));

  // side p 0.3 % large, so both sequences end away from mid code
  fgmt_plant #(.CsP(1.003 * Cf), .CsN0(Cf - 16 * StepF), .StepF(StepF)) plant (.pins(pins), .meter(meter));

  wire done = pins[22];
  wire [4:0] code = pins[27:23];
  wire [3:0] status = pins[20:17];

  int unknown_bits = 0;
  int checks = 0;
  int idle_errors = 0;
  int timing_errors = 0;
  int sequences = 0;
  int run = 0;
  real origin = 0.0;
  bit idle_watch = 1'b0;
  int code_before = -1, status_before = -1, code_after = -1, status_after = -1;

  // unknown bits
  task automatic check_known();
    checks = checks + 1;
    for (int index = 0; index < $bits(pins); index = index + 1)
      if ($isunknown(pins[index]))
        unknown_bits = unknown_bits + 1;
  endtask

  initial #0 check_known();

  always @(pins)
    check_known();

  // idle values while restart is high
  always @(pins or idle_watch)
    if (idle_watch && pins !== Idle)
      idle_errors = idle_errors + 1;

  // pin changes of every run, in time from its own start
  real first_times[$], cut_times[$], second_times[$];
  logic [31:0] first_values[$], cut_values[$], second_values[$];

  always @(pins)
    if (restart === 1'b0 && $realtime > origin) begin
      if (run == 0) begin
        first_times.push_back($realtime - origin);
        first_values.push_back(pins);
      end else if (run == 1) begin
        cut_times.push_back($realtime - origin);
        cut_values.push_back(pins);
      end else begin
        second_times.push_back($realtime - origin);
        second_values.push_back(pins);
      end
    end

  task automatic compare_runs();
    timing_errors = (first_times.size() > second_times.size()) ? first_times.size() - second_times.size()
                                                               : second_times.size() - first_times.size();
    for (int index = 0; index < first_times.size() && index < second_times.size(); index = index + 1)
      if (first_values[index] !== second_values[index] || first_times[index] - second_times[index] > 1.0e-3
          || second_times[index] - first_times[index] > 1.0e-3)
        timing_errors = timing_errors + 1;

    // the interrupted run must follow the first as far as it went
    if (cut_times.size() == 0 || cut_times.size() > first_times.size())
      timing_errors = timing_errors + 1;
    for (int index = 0; index < cut_times.size() && index < first_times.size(); index = index + 1)
      if (first_values[index] !== cut_values[index] || first_times[index] - cut_times[index] > 1.0e-3
          || cut_times[index] - first_times[index] > 1.0e-3)
        timing_errors = timing_errors + 1;
  endtask

  task automatic report();
    $display("unknown_bits = %0d", unknown_bits);
    $display("checks = %0d", checks);
    $display("sequences = %0d", sequences);
    $display("idle_errors = %0d", idle_errors);
    $display("timing_errors = %0d", timing_errors);
    $display("code = %0d", code_before);
    $display("status = %0d", status_before);
    $display("code_after_restart = %0d", code_after);
    $display("status_after_restart = %0d", status_after);
  endtask

  task automatic finish_run(output int finished_code, output int finished_status);
    fork
      wait (done === 1'b1);
      #(origin + BoundPeriods * ClockNs - $realtime);
    join_any
    disable fork;
    if (done !== 1'b1) begin
      report();
      $fatal(1, "run %0d did not finish within %0d clock periods", run, BoundPeriods);
    end
    sequences = sequences + 1;
    finished_code = code;
    finished_status = status;
  endtask

  // The idle values are checked from 1 ns after the rise. The fall comes skew ns after a whole clock period.
  task automatic pulse_restart(input int periods, input real skew);
    real fall;
    restart = 1'b1;
    #1;
    idle_watch = 1'b1;
    fall = ClockNs * $ceil(($realtime + periods * ClockNs) / ClockNs) + skew;
    #(fall - $realtime);
    idle_watch = 1'b0;
    restart = 1'b0;
    origin = $realtime;
    run = run + 1;
  endtask

  initial begin
    finish_run(code_before, status_before);

    // Restart after done, with the fall off the clock grid. A run that counted from time zero in place of
    // the fall would then move against the first.
    #(3 * ClockNs + 50.0);
    pulse_restart(2, 30.0);

    #(InterruptNs);
    if (pins[30] !== 1'b1) begin
      report();
      $fatal(1, "restart missed the measurement, test_en is %b", pins[30]);
    end
    pulse_restart(5, 0.0);
    finish_run(code_after, status_after);

    #(ClockNs);
    check_known();
    compare_runs();
    report();
    if (unknown_bits != 0)
      $fatal(1, "unknown output bits");
    if (idle_errors != 0)
      $fatal(1, "outputs left their idle values while restart was high");
    if (timing_errors != 0)
      $fatal(1, "the run after restart differs from the first");
    if (code_after != code_before || status_after != status_before)
      $fatal(1, "the run after restart ended with another code or status");
    $finish(0);
  end
endmodule
