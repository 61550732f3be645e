`timescale 1ns/1ps

// One part on the tester: the sequence, the model, the bench's ramp DAC on vtest and its meter of
// voutp - voutn.
module model_rig #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter bit T1Open = 1'b0,
  parameter bit T2Open = 1'b0,
  parameter bit StuckMeter = 1'b0,
  parameter real StepNs = 0.25,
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
  real vtest = 0.8;
  real voutp, voutn;
  logic [MeterBits-1:0] meter = 2**(MeterBits-1);

  wire test_en = pins[30];
  wire signed [16:0] dac = pins[16:0];

  mudth_tester #(.Report(Report)) tester (.restart(1'b0), .meter(meter), .pins(pins));

  model_part #(.CsScaleP(CsScaleP), .CpExtraP(CpExtraP), .T1Open(T1Open), .T2Open(T2Open), .StepNs(StepNs)) part (
    .vdd(vdd), .vinp(vinp), .vinn(vinn), .vtest(vtest), .clk(clk), .trim(pins[27:23]), .test_en(test_en),
    .test_side(pins[29]), .test_sel(pins[28]), .voutp(voutp), .voutn(voutn)
  );

  always @(dac)
    vtest = vcmi + dac * DacLsb;

  // meter, offset binary; a stuck meter keeps its last reading through test mode
  always @(voutp or voutn) begin
    real count;
    vd = voutp - voutn;
    count = $floor(vd / MeterLsb + 2.0**(MeterBits - 1) + 0.5);
    if (count < 0.0)
      count = 0.0;
    if (count > 2.0**MeterBits - 1.0)
      count = 2.0**MeterBits - 1.0;
    if (!(StuckMeter && test_en))
      meter = $rtoi(count);
  end

endmodule
