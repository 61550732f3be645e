`timescale 1ns/1ps

// The transistor trim bench on the model: the same tester, clock, ramp DAC, meter, common-mode step and
// ripple as benches/trim.sp. Held samples go to the file named by +samples=FILE in the format of
// scripts/ripple_dft.py.
module trim_tb #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter bit T1Open = 1'b0,
  parameter bit T2Open = 1'b0,
  parameter bit StuckMeter = 1'b0,
  parameter real Vdd = 1.8,
  parameter real RipplePeak = 25.0e-3,
  parameter real RippleHz = 1.0e6,
  parameter real CmStepNs = 21400.0,
  parameter real CmRippleStartNs = 23400.0,
  parameter real SupplyRippleStartNs = 25400.0,
  parameter real CmRippleStopNs = 27400.0,
  parameter real CmStep = 50.0e-3,
  parameter real EndNs = 29400.0,
  parameter bit Record = 1'b1,
  parameter real ModelStepNs = 0.25,
  parameter bit Report = 1'b1
);
  localparam real Pi = 3.14159265358979;
  localparam real Vcmi = 0.8;

  real vdd = Vdd;
  real vinp = Vcmi;
  real vinn = Vcmi;
  real vd;
  wire clk;
  wire [31:0] pins;
  wire done = pins[22];
  wire fault = pins[21];
  wire [3:0] status = pins[20:17];
  wire [4:0] trim = pins[27:23];

  model_rig #(.CsScaleP(CsScaleP), .CpExtraP(CpExtraP), .T1Open(T1Open), .T2Open(T2Open),
              .StuckMeter(StuckMeter), .StepNs(ModelStepNs), .Report(Report)) rig (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .clk(clk), .vd(vd), .pins(pins)
  );

  sample_clock clock (.clk(clk));

  // common-mode step, then ripple on both inputs, on the supply as well, and on the supply alone
  function automatic real ripple(input realtime now, input realtime start, input realtime stop);
    return (now < start || now >= stop) ? 0.0 : RipplePeak * $sin(2.0 * Pi * RippleHz * (now - start) * 1.0e-9);
  endfunction

  // updated halfway between the model's steps
  initial begin
    #(ModelStepNs / 2.0);
    forever begin
      vdd = Vdd + ripple($realtime, SupplyRippleStartNs, EndNs + 1.0);
      vinp = Vcmi + (($realtime > CmStepNs) ? CmStep : 0.0) + ripple($realtime, CmRippleStartNs, CmRippleStopNs);
      vinn = vinp;
      #(ModelStepNs);
    end
  end

  // held samples 90 ns after the hold edge, one ripple period a window
  task automatic record(input int fd, input string window, input int first);
    for (int k = first; k < first + 5; k++) begin
      #(95.25 + k * 200.0 + 90.0 - $realtime);
      $fdisplay(fd, "%s %.6e %.9e", window, $realtime * 1.0e-9, vd);
    end
  endtask

  string samples;
  int fd;

  initial begin
    if (!$value$plusargs("samples=%s", samples))
      samples = "ripple_samples.txt";
    if (Record) begin
      fd = $fopen(samples, "w");
      if (fd == 0)
        $fatal(1, "cannot write %s", samples);
      record(fd, "floor", 112);
      record(fd, "cm", 122);
      record(fd, "both", 132);
      record(fd, "supply", 142);
      $fclose(fd);
    end
    #(EndNs - $realtime);
    $display("model_done = %0d", done);
    $display("model_fault = %0d", fault);
    $display("model_status = %0d", status);
    $display("model_code = %0d", trim);
    $display("model_ratio_p = %.9e", rig.part.dut.cs[0] / rig.part.dut.cf[0]);
    $display("model_ratio_n = %.9e", rig.part.dut.cs_n_at(trim) / rig.part.dut.cf_n_at(trim));
    for (int code = 0; code < 32; code++)
      $display("model_ratio_n_at_%0d = %.9e", code, rig.part.dut.cs_n_at(code) / rig.part.dut.cf_n_at(code));
    $finish;
  end

endmodule
