`timescale 1ns/1ps

// A coherent full-scale tone on the model at a fixed code. Held samples 90 ns after each hold edge go to
// +samples=FILE as `time value` lines, and the differential input at each hold edge beside the held
// output to +transfer=FILE.
module sfdr_tb #(
  parameter int Count = 4096,
  parameter int Bin = 1967,
  parameter int Skip = 16,
  parameter real Amplitude = 0.4,
  parameter real Vdd = 1.8,
  parameter int Code = 16,
  parameter real StepNs = 0.25
);
  localparam real Pi = 3.14159265358979;
  localparam real PeriodNs = 200.0;
  localparam real ToneHz = 1.0e9 / PeriodNs * Bin / Count;

  real vdd = Vdd;
  real vinp = 0.8;
  real vinn = 0.8;
  real vtest = 0.8;
  real voutp, voutn;
  wire clk;
  logic [4:0] trim = Code;

  model_part #(.StepNs(StepNs)) part (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .vtest(vtest), .clk(clk), .trim(trim), .test_en(1'b0),
    .test_side(1'b0), .test_sel(1'b0), .voutp(voutp), .voutn(voutn)
  );

  sample_clock clock (.clk(clk));

  // updated halfway between the model's steps
  initial begin
    real tone;
    #(StepNs / 2.0);
    forever begin
      tone = Amplitude * $sin(2.0 * Pi * ToneHz * $realtime * 1.0e-9);
      vinp = 0.8 + tone;
      vinn = 0.8 - tone;
      #(StepNs);
    end
  end

  string samples, transfer;
  int samples_fd, transfer_fd;
  real hold_edge, input_at_edge;

  initial begin
    if (!$value$plusargs("samples=%s", samples))
      $fatal(1, "no +samples=FILE");
    if (!$value$plusargs("transfer=%s", transfer))
      $fatal(1, "no +transfer=FILE");
    samples_fd = $fopen(samples, "w");
    transfer_fd = $fopen(transfer, "w");
    if (samples_fd == 0 || transfer_fd == 0)
      $fatal(1, "cannot write the records");
    for (int k = Skip; k < Skip + Count; k++) begin
      hold_edge = 95.0 + k * PeriodNs;
      #(hold_edge - $realtime);
      input_at_edge = 2.0 * Amplitude * $sin(2.0 * Pi * ToneHz * hold_edge * 1.0e-9);
      #(90.25);
      $fdisplay(samples_fd, "%.6e %.9e", $realtime * 1.0e-9, voutp - voutn);
      $fdisplay(transfer_fd, "%.9e %.9e", input_at_edge, voutp - voutn);
    end
    $fclose(samples_fd);
    $fclose(transfer_fd);
    $display("tone_hz = %.6g", ToneHz);
    $display("ratio_p = %.9e", part.dut.cs[0] / part.dut.cf[0]);
    $display("ratio_n = %.9e", part.dut.cs_n_at(trim) / part.dut.cf_n_at(trim));
    $finish;
  end

endmodule
