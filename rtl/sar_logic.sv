// ==============================================================================
// sar_logic.sv -- SAR control of the doudel converter
// ==============================================================================

module sar_logic (
  input  logic       CLK,
  input  logic       PD,
  input  logic       DEC,
  output logic       SMP,
  output logic       LAUNCH,
  output logic       DCLK,
  output logic [9:0] DAC,
  output logic [9:0] DATA,
  output logic       DONE
);

  // ----------------------------------------------------------------------------
  // Cycle code
  // ----------------------------------------------------------------------------
  // The twelve cycles are counted in a cyclic Gray code, so every step changes
  // one flip-flop and SMP is decoded by a single gate without hazards.

  function automatic logic [3:0] to_gray(input logic [3:0] count);
    logic [3:0] index;
    index = (count < 4'd6) ? count : count + 4'd4;
    return index ^ (index >> 1);
  endfunction

  function automatic logic [3:0] from_gray(input logic [3:0] code);
    logic [3:0] index;
    for (int k = 3; k >= 0; k--)
      index[k] = ^(code >> k);
    return (index < 4'd6) ? index : index - 4'd4;
  endfunction

  // ----------------------------------------------------------------------------
  // Clock stop and release
  // ----------------------------------------------------------------------------

  logic clk_pin;
  logic run_meta, run;
  logic gclk;

  // CLK AND NOT PD, ahead of every other load
  sg13g2_nor2b_1 pin_gate (.Y(clk_pin), .A(PD), .B_N(CLK));

  always_ff @(posedge clk_pin or posedge PD)
    if (PD) {run, run_meta} <= 2'b00;
    else    {run, run_meta} <= {run_meta, 1'b1};

  // A runt pulse of clk_pin at release can reach only the synchroniser,
  // because this gate stays closed until run is high during a low phase.
  sg13g2_lgcp_1 run_gate (.GCLK(gclk), .CLK(clk_pin), .GATE(run));

  // ----------------------------------------------------------------------------
  // Cycle counter
  // ----------------------------------------------------------------------------

  logic [3:0] phase;
  logic [3:0] cycle;
  logic       testing;

  always_ff @(posedge gclk or posedge PD)
    if (PD) phase <= to_gray(4'd0);
    else    phase <= to_gray((cycle >= 4'd11) ? 4'd0 : cycle + 4'd1);

  assign cycle   = from_gray(phase);
  assign testing = (cycle >= 4'd1) && (cycle <= 4'd10);

  // Cycle 0 is code 0000
  sg13g2_nor4_1 sample_decode (.Y(SMP), .A(phase[0]), .B(phase[1]), .C(phase[2]), .D(phase[3]));

  // LAUNCH = testing AND NOT gclk. testing changes only while gclk is high,
  // and PD holds LAUNCH low while the reset ripples through the counter.
  sg13g2_nor3_1 launch_gate (.Y(LAUNCH), .A(gclk), .B(PD), .C(~testing));

  // ----------------------------------------------------------------------------
  // Decision clock
  // ----------------------------------------------------------------------------

  // Passes the edges that end cycles 1 to 10
  sg13g2_lgcp_1 decision_gate (.GCLK(DCLK), .CLK(clk_pin), .GATE(testing));

  // ----------------------------------------------------------------------------
  // Stored bits
  // ----------------------------------------------------------------------------
  // Bit k takes DEC at the edge that ends cycle 11 - k, the same edge at which
  // the decision flip-flop moves on to bit k - 1. Each bit has its own gate,
  // loaded by one flip-flop, so its clock is not later than DCLK.

  logic [9:1] stored;
  logic [9:1] stored_clk;

  for (genvar k = 1; k <= 9; k++) begin : bit_store
    sg13g2_lgcp_1 stored_gate (.GCLK(stored_clk[k]), .CLK(clk_pin), .GATE(cycle == 4'(11 - k)));

    always_ff @(posedge stored_clk[k] or posedge PD)
      if (PD) stored[k] <= 1'b0;
      else    stored[k] <= DEC;
  end

  // ----------------------------------------------------------------------------
  // Result
  // ----------------------------------------------------------------------------
  // Bit 0 is still only in DEC when cycle 11 ends.

  logic data_clk;

  sg13g2_lgcp_1 data_gate (.GCLK(data_clk), .CLK(clk_pin), .GATE(cycle == 4'd11));

  always_ff @(posedge data_clk or posedge PD)
    if (PD) DATA <= '0;
    else    DATA <= {stored, DEC};

  always_ff @(posedge gclk or posedge PD)
    if (PD) DONE <= 1'b0;
    else    DONE <= (cycle == 4'd11);

  // ----------------------------------------------------------------------------
  // DAC code
  // ----------------------------------------------------------------------------

  logic [9:0] trial;    // bit under test
  logic [9:0] latest;   // bit decided at the last edge, still only in DEC
  logic [9:0] kept;     // bits decided earlier

  always_comb begin
    trial  = '0;
    latest = '0;
    kept   = '0;
    if (cycle < 4'd2)
      trial[9] = 1'b1;
    else
      for (int k = 0; k < 10; k++) begin
        trial[k]  = (cycle == 10 - k);
        latest[k] = (cycle == 11 - k);
        kept[k]   = (cycle >  11 - k);
      end
  end

  assign DAC = trial | (latest & {10{DEC}}) | (kept & {stored, 1'b0});

endmodule
