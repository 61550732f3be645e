`timescale 1ns/1ps

// The model with the benches' references: vcmi and vcmo at 0.8 V, vcmx at 0.55 V and 10 uA of bias.
module model_part #(
  parameter real CsScaleP = 1.0,
  parameter real CpExtraP = 0.0,
  parameter bit T1Open = 1'b0,
  parameter bit T2Open = 1'b0,
  parameter real StepNs = 0.25
) (
  input real vdd,
  input real vinp,
  input real vinn,
  input real vtest,
  input wire clk,
  input wire [4:0] trim,
  input wire test_en,
  input wire test_side,
  input wire test_sel,
  output real voutp,
  output real voutn
);
  real vcmi = 0.8;
  real vcmo = 0.8;
  real vcmx = 0.55;
  real ibias = 10.0e-6;
  real vss = 0.0;

  mudth_model #(.CsScaleP(CsScaleP), .CpExtraP(CpExtraP), .T1Open(T1Open), .T2Open(T2Open),
                .StepNs(StepNs)) dut (
    .vdd(vdd), .vss(vss), .vinp(vinp), .vinn(vinn), .vcmi(vcmi), .vcmo(vcmo), .vcmx(vcmx), .ibias(ibias),
    .vtest(vtest), .clk(clk), .trim(trim), .test_en(test_en), .test_side(test_side), .test_sel(test_sel),
    .voutp(voutp), .voutn(voutn)
  );
endmodule
