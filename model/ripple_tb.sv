`timescale 1ns/1ps

// Ripple on the supply and on both inputs at a forced code. Held samples 90 ns after each hold edge,
// from the first hold edge after the ripple starts, go to +samples=FILE as `time value` lines.
module ripple_tb #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter int Code = 16,
  parameter real Vdd = 1.8,
  parameter real RipplePeak = 25.0e-3,
  parameter real RippleHz = 1.0e6,
  parameter real RippleStartNs = 2000.0,
  parameter int Count = 100,
  parameter real StepNs = 0.25
);
  localparam real Pi = 3.14159265358979;
  localparam int First = 10;

  real vdd = Vdd;
  real vinp = 0.8;
  real vinn = 0.8;
  real vtest = 0.8;
  real voutp, voutn;
  wire clk;
  logic [4:0] trim = Code;

  model_part #(.CsScaleP(CsScaleP), .CpExtraP(CpExtraP), .StepNs(StepNs)) part (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .vtest(vtest), .clk(clk), .trim(trim), .test_en(1'b0),
    .test_side(1'b0), .test_sel(1'b0), .voutp(voutp), .voutn(voutn)
  );

  sample_clock clock (.clk(clk));

  // updated halfway between the model's steps
  initial begin
    real ripple;
    #(StepNs / 2.0);
    forever begin
      ripple = ($realtime < RippleStartNs) ? 0.0
               : RipplePeak * $sin(2.0 * Pi * RippleHz * ($realtime - RippleStartNs) * 1.0e-9);
      vdd = Vdd + ripple;
      vinp = 0.8 + ripple;
      vinn = vinp;
      #(StepNs);
    end
  end

  string samples;
  int fd;

  initial begin
    if (!$value$plusargs("samples=%s", samples))
      $fatal(1, "no +samples=FILE");
    fd = $fopen(samples, "w");
    if (fd == 0)
      $fatal(1, "cannot write %s", samples);
    for (int k = First; k < First + Count; k++) begin
      #(95.25 + k * 200.0 + 90.0 - $realtime);
      $fdisplay(fd, "%.6e %.9e", $realtime * 1.0e-9, voutp - voutn);
    end
    $fclose(fd);
    $finish;
  end

endmodule
