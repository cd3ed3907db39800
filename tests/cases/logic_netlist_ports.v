// ==============================================================================
// logic_netlist_ports.v -- netlist writer case, every port on one inverter
// ==============================================================================

module sar_logic(CLK, PD, DEC, SMP, LAUNCH, DCLK, DAC, DATA, DONE);
  input CLK;
  input PD;
  input DEC;
  output SMP;
  output LAUNCH;
  output DCLK;
  output [9:0] DAC;
  output [9:0] DATA;
  output DONE;
  sg13g2_inv_1 u0 (.A(CLK), .Y(SMP));
  sg13g2_inv_1 u1 (.A(CLK), .Y(LAUNCH));
  sg13g2_inv_1 u2 (.A(CLK), .Y(DCLK));
  sg13g2_inv_1 u3 (.A(CLK), .Y(DONE));
  sg13g2_inv_1 u4 (.A(PD), .Y(DAC[0]));
  sg13g2_inv_1 u5 (.A(DEC), .Y(DATA[0]));
  sg13g2_inv_1 u6 (.A(PD), .Y(DAC[1]));
  sg13g2_inv_1 u7 (.A(DEC), .Y(DATA[1]));
  sg13g2_inv_1 u8 (.A(PD), .Y(DAC[2]));
  sg13g2_inv_1 u9 (.A(DEC), .Y(DATA[2]));
  sg13g2_inv_1 u10 (.A(PD), .Y(DAC[3]));
  sg13g2_inv_1 u11 (.A(DEC), .Y(DATA[3]));
  sg13g2_inv_1 u12 (.A(PD), .Y(DAC[4]));
  sg13g2_inv_1 u13 (.A(DEC), .Y(DATA[4]));
  sg13g2_inv_1 u14 (.A(PD), .Y(DAC[5]));
  sg13g2_inv_1 u15 (.A(DEC), .Y(DATA[5]));
  sg13g2_inv_1 u16 (.A(PD), .Y(DAC[6]));
  sg13g2_inv_1 u17 (.A(DEC), .Y(DATA[6]));
  sg13g2_inv_1 u18 (.A(PD), .Y(DAC[7]));
  sg13g2_inv_1 u19 (.A(DEC), .Y(DATA[7]));
  sg13g2_inv_1 u20 (.A(PD), .Y(DAC[8]));
  sg13g2_inv_1 u21 (.A(DEC), .Y(DATA[8]));
  sg13g2_inv_1 u22 (.A(PD), .Y(DAC[9]));
  sg13g2_inv_1 u23 (.A(DEC), .Y(DATA[9]));
endmodule
