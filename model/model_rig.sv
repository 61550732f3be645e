`timescale 1ns/1ps

// One part on the tester: the sequence, the model, the bench's ramp DAC on vtest and its meter, which reads
// the output that follows the floating node against vcmo through a first-order filter. With
// +meter_noise=FILE the meter's input also carries a noise record of the part, one column for each side
// under test (scripts/noise_record.py).
module model_rig #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter bit T1Open = 1'b0,
  parameter bit T2Open = 1'b0,
  parameter bit StuckMeter = 1'b0,
  parameter real StepNs = 0.25,
  parameter real MeterTauNs = 40.0,
  parameter bit Report = 1'b1
) (
  input real vdd,
  input real vinp,
  input real vinn,
  input wire clk,
  output real vd,
  output wire [31:0] pins
);
  localparam real DacLsb = 12.5e-6;
  localparam real MeterLsb = 2.0e-6;
  localparam int MeterBits = fgmt_calc::MeterBits;

  real vcmi = 0.8;
  real vcmo = 0.8;
  real vtest = 0.8;
  real filtered = 0.0;
  real filter_weight;
  real voutp, voutn;
  logic [MeterBits-1:0] meter = 2**(MeterBits-1);

  wire strobe = pins[31];
  wire test_en = pins[30];
  wire test_side = pins[29];
  wire signed [16:0] dac = pins[16:0];

  real noise_p [], noise_n [];
  real noise_step_ns = 0.0;

  mudth_tester #(.Report(Report)) tester (.restart(1'b0), .meter(meter), .pins(pins));

  model_part #(.CsScaleP(CsScaleP), .CpExtraP(CpExtraP), .T1Open(T1Open), .T2Open(T2Open), .StepNs(StepNs)) part (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .vtest(vtest), .clk(clk), .trim(pins[27:23]), .test_en(test_en),
    .test_side(pins[29]), .test_sel(pins[28]), .voutp(voutp), .voutn(voutn)
  );

  always @(dac)
    vtest = vcmi + dac * DacLsb;

  task automatic read_noise(input string path);
    int fd, count, found;
    real value_p, value_n;
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model_rig: cannot open %s", path);
    found = $fscanf(fd, "%d %f", count, noise_step_ns);
    if (found != 2 || count < 1 || !(noise_step_ns > 0.0))
      $fatal(1, "model_rig: %s does not start with a count and a time step", path);
    noise_p = new[count];
    noise_n = new[count];
    for (int index = 0; index < count; index++) begin
      found = $fscanf(fd, "%f %f", value_p, value_n);
      if (found != 2)
        $fatal(1, "model_rig: %s ends at value %0d of %0d", path, index, count);
      noise_p[index] = value_p;
      noise_n[index] = value_n;
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    filter_weight = 1.0 - $exp(-StepNs / MeterTauNs);
    if ($value$plusargs("meter_noise=%s", path))
      read_noise(path);
  end

  function automatic real meter_noise();
    int index;
    if (noise_step_ns == 0.0)
      return 0.0;
    index = $rtoi($floor($realtime / noise_step_ns));
    if (index >= noise_p.size())
      $fatal(1, "model_rig: the noise record ends at %.1f ns", noise_p.size() * noise_step_ns);
    return test_side ? noise_n[index] : noise_p[index];
  endfunction

  always @(voutp or voutn)
    vd = voutp - voutn;

  // the bench's anti-alias filter, one step of the model at a time
  always #(StepNs) begin
    real follower;
    follower = (test_side ? voutp : voutn) - vcmo + meter_noise();
    filtered = filtered + (follower - filtered) * filter_weight;
  end

  // The bench's sample-and-hold: a reading is the filtered input where strobe falls, in offset binary. A
  // stuck meter keeps its last reading through test mode.
  always @(negedge strobe) begin
    real count;
    count = $floor(filtered / MeterLsb + 2.0**(MeterBits - 1) + 0.5);
    if (count < 0.0)
      count = 0.0;
    if (count > 2.0**MeterBits - 1.0)
      count = 2.0**MeterBits - 1.0;
    if (!(StuckMeter && test_en))
      meter = $rtoi(count);
  end

endmodule
