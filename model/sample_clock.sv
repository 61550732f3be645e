`timescale 1ns/1ps

// the benches' sample clock: high in track, hold edge k at 95 ns + k*200 ns
module sample_clock (
  output logic clk
);
  initial begin
    clk = 1'b1;
    #95.0;
    forever begin
      clk = 1'b0;
      #100.0;
      clk = 1'b1;
      #100.0;
    end
  end
endmodule
