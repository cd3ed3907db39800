// ==============================================================================
// sar_cosim.v -- sar_logic cell netlist as seen by d_cosim
// ==============================================================================

`timescale 1ns/10ps

// d_cosim starts every output at 0 and loses the changes that the cell models
// make while they settle from unknown at time 0, so each output leaves here
// as a known level that is 0 in reset. SMP and DAC[9], whose reset value is
// 1, leave inverted and are turned back by the output cells.
module sar_cosim (
  input        CLK,
  input        PD,
  input        DEC,
  output       SMP_N,
  output       LAUNCH,
  output       DCLK,
  output [9:0] DAC_X,
  output [9:0] DATA,
  output       DONE
);

  wire       smp_level, launch_level, dclk_level, done_level;
  wire [9:0] dac_level, data_level;

  sar_logic control (
    .CLK(CLK), .PD(PD), .DEC(DEC), .SMP(smp_level), .LAUNCH(launch_level),
    .DCLK(dclk_level), .DAC(dac_level), .DATA(data_level), .DONE(done_level)
  );

  assign SMP_N    = (smp_level === 1'b0);
  assign LAUNCH   = (launch_level === 1'b1);
  assign DCLK     = (dclk_level === 1'b1);
  assign DONE     = (done_level === 1'b1);
  assign DAC_X[9] = (dac_level[9] === 1'b0);

  genvar k;
  generate
    for (k = 0; k < 9; k = k + 1) begin : low_bits
      assign DAC_X[k] = (dac_level[k] === 1'b1);
    end
    for (k = 0; k < 10; k = k + 1) begin : result
      assign DATA[k] = (data_level[k] === 1'b1);
    end
  endgenerate

endmodule
