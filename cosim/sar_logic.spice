* ==============================================================================
* sar_logic.spice -- sar_logic co-simulated through d_cosim
* ==============================================================================
* Same pins as the synthesized subcircuit. The deck defines the d_cosim model
* sar_cosim, whose sim_args name the image of the corner.

.subckt sar_logic CLK PD DEC SMP LAUNCH DCLK DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6
+ DAC7 DAC8 DAC9 DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9
+ DONE VDD VSS

* ------------------------------------------------------------------------------
* Inputs, each through a kit cell, so no bridge loads a pin or the comparator
* ------------------------------------------------------------------------------

XICLK clk_in CLK VDD VSS sg13g2_buf_1
XIPD  pd_in  PD  VDD VSS sg13g2_buf_1
XIDEC dec_in DEC VDD VSS sg13g2_buf_1

ABIN [clk_in pd_in dec_in] [d_clk d_pd d_dec] sar_cosim_in
.model sar_cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* ------------------------------------------------------------------------------
* Cell netlist in Icarus
* ------------------------------------------------------------------------------
* Ports in declaration order, buses MSB first. The ~ undoes the output
* inverter of a port with reset value 0. SMP and DAC9 leave the wrapper
* inverted already.

ALOGIC [d_clk d_pd d_dec]
+ [d_smp ~d_launch ~d_dclk
+  d_dac9 ~d_dac8 ~d_dac7 ~d_dac6 ~d_dac5 ~d_dac4 ~d_dac3 ~d_dac2 ~d_dac1 ~d_dac0
+  ~d_data9 ~d_data8 ~d_data7 ~d_data6 ~d_data5 ~d_data4 ~d_data3 ~d_data2 ~d_data1 ~d_data0
+  ~d_done] sar_cosim

ABOUT [d_smp d_launch d_dclk
+  d_dac9 d_dac8 d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+  d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0
+  d_done]
+ [b_smp b_launch b_dclk
+  b_dac9 b_dac8 b_dac7 b_dac6 b_dac5 b_dac4 b_dac3 b_dac2 b_dac1 b_dac0
+  b_data9 b_data8 b_data7 b_data6 b_data5 b_data4 b_data3 b_data2 b_data1 b_data0
+  b_done] sar_cosim_out
* Edges of 200 ps, as a kit gate's own; with 50 ps the typical sine deck
* stopped with 'timestep too small' at a 1 ns longest step.
.model sar_cosim_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=200p t_fall=200p

* ------------------------------------------------------------------------------
* Outputs, each through a kit inverter
* ------------------------------------------------------------------------------

XOSMP    SMP    b_smp    VDD VSS sg13g2_inv_1
XOLAUNCH LAUNCH b_launch VDD VSS sg13g2_inv_1
XODCLK   DCLK   b_dclk   VDD VSS sg13g2_inv_1
XODAC0   DAC0   b_dac0   VDD VSS sg13g2_inv_1
XODAC1   DAC1   b_dac1   VDD VSS sg13g2_inv_1
XODAC2   DAC2   b_dac2   VDD VSS sg13g2_inv_1
XODAC3   DAC3   b_dac3   VDD VSS sg13g2_inv_1
XODAC4   DAC4   b_dac4   VDD VSS sg13g2_inv_1
XODAC5   DAC5   b_dac5   VDD VSS sg13g2_inv_1
XODAC6   DAC6   b_dac6   VDD VSS sg13g2_inv_1
XODAC7   DAC7   b_dac7   VDD VSS sg13g2_inv_1
XODAC8   DAC8   b_dac8   VDD VSS sg13g2_inv_1
XODAC9   DAC9   b_dac9   VDD VSS sg13g2_inv_1
XODATA0  DATA0  b_data0  VDD VSS sg13g2_inv_1
XODATA1  DATA1  b_data1  VDD VSS sg13g2_inv_1
XODATA2  DATA2  b_data2  VDD VSS sg13g2_inv_1
XODATA3  DATA3  b_data3  VDD VSS sg13g2_inv_1
XODATA4  DATA4  b_data4  VDD VSS sg13g2_inv_1
XODATA5  DATA5  b_data5  VDD VSS sg13g2_inv_1
XODATA6  DATA6  b_data6  VDD VSS sg13g2_inv_1
XODATA7  DATA7  b_data7  VDD VSS sg13g2_inv_1
XODATA8  DATA8  b_data8  VDD VSS sg13g2_inv_1
XODATA9  DATA9  b_data9  VDD VSS sg13g2_inv_1
XODONE   DONE   b_done   VDD VSS sg13g2_inv_1

.ends sar_logic
