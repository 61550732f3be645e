`timescale 1ns/1ps

// Charge-balance stand-in for the macro in test mode, for testing the sequence alone.
module fgmt_plant #(
  parameter real CsP = 2.0e-12,
  parameter real CfP = 2.0e-12,
  parameter real CpP = 0.3e-12,
  parameter real CsN0 = 1.97008e-12,
  parameter real CfN = 2.0e-12,
  parameter real CpN = 0.3e-12,
  parameter real StepF = 1.87e-15,
  parameter real DriftP = 0.0,
  parameter real DriftN = 0.0,
  parameter real DriftRise = 0.0,
  parameter bit OpenT2 = 1'b0,
  parameter bit Stuck = 1'b0,
  parameter bit Invert = 1'b0,
  parameter int StuckHigh = -1,
  parameter real GlitchNs = -100.0,
  parameter real DacLsb = 12.5e-6,
  parameter real MeterLsb = 2.0e-6
) (
  input wire [31:0] pins,
  output logic [fgmt_calc::MeterBits-1:0] meter = 2**(fgmt_calc::MeterBits-1)
);
  localparam real Vcmx = 0.6;
  localparam real Vcmi = 0.8;
  localparam real Vcmo = 0.8;

  wire test_en = pins[30];
  wire test_side = pins[29];
  wire test_sel = pins[28];
  wire [4:0] code = pins[27:23];
  // the code that acts on side n, with one bit stuck high where StuckHigh names it
  wire [4:0] trim = (StuckHigh >= 0) ? code | (5'd1 << StuckHigh) : code;
  wire signed [16:0] dac = pins[16:0];

  realtime float_start = 0;

  always @(posedge test_en or test_side)
    float_start = $realtime;

  function automatic real node(input real cs, input real cf, input real cp, input real drift);
    real vtest, bottom, outer, floating;
    vtest = Vcmi + dac * DacLsb;
    bottom = test_sel ? Vcmi : vtest;
    outer = test_sel ? (OpenT2 ? Vcmo : vtest) : Vcmo;
    floating = $realtime - float_start;
    return Vcmx + (cs * (bottom - Vcmi) + cf * (outer - Vcmo)) / (cs + cf + cp)
           + drift * floating + DriftRise * floating * floating;
  endfunction

  // the meter reads the output that follows the floating node, against vcmo
  task automatic update();
    real difference;
    if (!test_en)
      difference = 0.0;
    else if (!test_side)
      difference = node(CsP, CfP, CpP, DriftP) - Vcmo;
    else
      difference = node(CsN0 + trim * StepF, CfN, CpN, DriftN) - Vcmo;
    if (Invert)
      difference = -difference;
    if (!(Stuck && test_en))
      meter = $rtoi($floor(difference / MeterLsb + 0.5)) + 2**(fgmt_calc::MeterBits-1);

    // one reading with its low 16 bits lost, as a transistor run once read
    if ($realtime > GlitchNs - 1.5 && $realtime < GlitchNs + 0.5)
      meter = meter & ~20'hFFFF;
  endtask

  always @(pins)
    update();

  always #1
    update();

endmodule
