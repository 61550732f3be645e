`timescale 1ns/1ps

// The tester against model parts whose side p ratio spans the code range, each a quarter step
// either side of a code, and three parts that it must refuse.
module selfcheck_tb #(
  parameter real Vdd = 1.8,
  parameter real NominalLsb = 0.000935,
  parameter real TimeoutNs = 30000.0
);
  localparam int FirstCode = 1;
  localparam int LastCode = 30;
  localparam int TrimCases = 2 * (LastCode - FirstCode + 1);
  localparam int MidCode = fgmt_calc::MidCode;

  real vdd = Vdd;
  real vin = 0.8;
  wire clk;

  sample_clock clock (.clk(clk));

  // trim cases
  int trim_failures = 0;
  int judged = 0;

  for (genvar index = 0; index < TrimCases; index++) begin : trim_case
    localparam real Offset = (index % 2 == 0) ? -0.25 : 0.25;
    localparam real Steps = FirstCode + index / 2 - MidCode + Offset;
    wire [31:0] pins;
    real vd;

    model_rig #(.CsScaleP(1.0 + Steps * NominalLsb), .Report(1'b0)) rig (
      .vdd(vdd), .vinp(vin), .vinn(vin), .clk(clk), .vd(vd), .pins(pins)
    );

    // the code that the part's own ratios call for, against the code written
    initial begin
      int expected, code;
      real ratio_p, error, best;
      wait (pins[22] === 1'b1);
      ratio_p = rig.part.dut.cs[0] / rig.part.dut.cf[0];
      expected = 0;
      best = 1.0;
      for (int candidate = 0; candidate < 32; candidate++) begin
        error = $abs(ratio_p - rig.part.dut.cs_n_at(candidate) / rig.part.dut.cf_n_at(candidate));
        if (error < best) begin
          best = error;
          expected = candidate;
        end
      end
      code = pins[27:23];
      if (pins[21] !== 1'b0 || code > expected + 1 || code < expected - 1) begin
        trim_failures = trim_failures + 1;
        $display("miss: side p %+.2f steps from mid code ended at code %0d, status %0d, expected %0d", Steps,
                 code, pins[20:17], expected);
      end
      judged = judged + 1;
    end
  end

  // parts to refuse: T2 held open, a stuck meter, and T1 held open so the Cs ramp has zero slope
  wire [31:0] open_t2_pins, stuck_pins, zero_slope_pins;
  real open_t2_vd, stuck_vd, zero_slope_vd;

  model_rig #(.CsScaleP(1.0 + 3.0 * NominalLsb), .T2Open(1'b1), .Report(1'b0)) open_t2 (
    .vdd(vdd), .vinp(vin), .vinn(vin), .clk(clk), .vd(open_t2_vd), .pins(open_t2_pins)
  );
  model_rig #(.CsScaleP(1.0 + 3.0 * NominalLsb), .StuckMeter(1'b1), .Report(1'b0)) stuck (
    .vdd(vdd), .vinp(vin), .vinn(vin), .clk(clk), .vd(stuck_vd), .pins(stuck_pins)
  );
  model_rig #(.CsScaleP(1.0 + 3.0 * NominalLsb), .T1Open(1'b1), .Report(1'b0)) zero_slope (
    .vdd(vdd), .vinp(vin), .vinn(vin), .clk(clk), .vd(zero_slope_vd), .pins(zero_slope_pins)
  );

  // a refused part must never move its trim pins off mid code
  bit open_t2_written = 1'b0;
  bit stuck_written = 1'b0;
  bit zero_slope_written = 1'b0;

  always @(open_t2_pins[27:23])
    if (open_t2_pins[27:23] !== MidCode)
      open_t2_written = 1'b1;
  always @(stuck_pins[27:23])
    if (stuck_pins[27:23] !== MidCode)
      stuck_written = 1'b1;
  always @(zero_slope_pins[27:23])
    if (zero_slope_pins[27:23] !== MidCode)
      zero_slope_written = 1'b1;

  task automatic judge_refusal(input string name, input logic [31:0] pins, input bit written, inout int failures);
    bit refused;
    refused = pins[21] === 1'b1 && pins[20:17] != 0 && pins[27:23] === MidCode && !written;
    if (!refused) begin
      failures = failures + 1;
      $display("miss: %s ended with fault %b, status %0d, code %0d, code written %0d", name, pins[21],
               pins[20:17], pins[27:23], written);
    end
  endtask

  int refusal_failures = 0;

  initial begin
    fork
      wait (judged == TrimCases && open_t2_pins[22] === 1'b1 && stuck_pins[22] === 1'b1
            && zero_slope_pins[22] === 1'b1);
      #(TimeoutNs);
    join_any
    if (judged != TrimCases || open_t2_pins[22] !== 1'b1 || stuck_pins[22] !== 1'b1
        || zero_slope_pins[22] !== 1'b1) begin
      $display("error: the sequences did not finish in %.0f ns", TimeoutNs);
      $fatal(1);
    end

    judge_refusal("T2 held open", open_t2_pins, open_t2_written, refusal_failures);
    judge_refusal("stuck meter", stuck_pins, stuck_written, refusal_failures);
    judge_refusal("T1 held open, zero slope", zero_slope_pins, zero_slope_written, refusal_failures);
    $display("cases = %0d", TrimCases + 3);
    $display("trim_failures = %0d", trim_failures);
    $display("refusal_failures = %0d", refusal_failures);
    $display("failures = %0d", trim_failures + refusal_failures);
    $display("t2_open_written = %0d", open_t2_written || open_t2_pins[21] !== 1'b1);
    $finish;
  end

endmodule
