* ==============================================================================
* settle.sp -- sampling time constant and conversion energy
* ==============================================================================

.param tc   = {1/fclk}
.param edge = 1n

vdd    vdd        0 {vdd}
vref   ref_source 0 {vref}
rref   ref_source vref 10

* ------------------------------------------------------------------------------
* Converter timing
* ------------------------------------------------------------------------------
* SMP is high in cycle 0 of two conversions (from 0 and from 12 tc). In between
* the DAC runs the ideal successive approximation of the first input, so each
* copy arrives at the second sample in the state a real conversion leaves.

vsmp   smp_source 0 pwl(0 {vdd} {tc} {vdd} {tc+edge} 0 {12*tc} 0 {12*tc+edge} {vdd})
xsmp   smp smp_source vdd 0 sg13g2_buf_1

* Decision bits b9 to b0 of the first conversion. Bit 9 is set during sampling
* and decided at R2, bit k (8 to 0) is set at R(10-k) and decided at R(11-k),
* and the sampling code returns at R12.
.subckt conversion D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VDD VSS
+ b9=0 b8=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
v9 s9 VSS pwl(0 {vdd} {2*tc}  {vdd} {2*tc+edge}  {b9*vdd} {12*tc} {b9*vdd} {12*tc+edge} {vdd})
v8 s8 VSS pwl(0 0 {2*tc} 0 {2*tc+edge} {vdd} {3*tc} {vdd} {3*tc+edge} {b8*vdd} {12*tc} {b8*vdd} {12*tc+edge} 0)
v7 s7 VSS pwl(0 0 {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} {b7*vdd} {12*tc} {b7*vdd} {12*tc+edge} 0)
v6 s6 VSS pwl(0 0 {4*tc} 0 {4*tc+edge} {vdd} {5*tc} {vdd} {5*tc+edge} {b6*vdd} {12*tc} {b6*vdd} {12*tc+edge} 0)
v5 s5 VSS pwl(0 0 {5*tc} 0 {5*tc+edge} {vdd} {6*tc} {vdd} {6*tc+edge} {b5*vdd} {12*tc} {b5*vdd} {12*tc+edge} 0)
v4 s4 VSS pwl(0 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} {b4*vdd} {12*tc} {b4*vdd} {12*tc+edge} 0)
v3 s3 VSS pwl(0 0 {7*tc} 0 {7*tc+edge} {vdd} {8*tc} {vdd} {8*tc+edge} {b3*vdd} {12*tc} {b3*vdd} {12*tc+edge} 0)
v2 s2 VSS pwl(0 0 {8*tc} 0 {8*tc+edge} {vdd} {9*tc} {vdd} {9*tc+edge} {b2*vdd} {12*tc} {b2*vdd} {12*tc+edge} 0)
v1 s1 VSS pwl(0 0 {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} {b1*vdd} {12*tc} {b1*vdd} {12*tc+edge} 0)
v0 s0 VSS pwl(0 0 {10*tc} 0 {10*tc+edge} {vdd} {11*tc} {vdd} {11*tc+edge} {b0*vdd} {12*tc} {b0*vdd} {12*tc+edge} 0)
x9 D9 s9 VDD VSS sg13g2_buf_1
x8 D8 s8 VDD VSS sg13g2_buf_1
x7 D7 s7 VDD VSS sg13g2_buf_1
x6 D6 s6 VDD VSS sg13g2_buf_1
x5 D5 s5 VDD VSS sg13g2_buf_1
x4 D4 s4 VDD VSS sg13g2_buf_1
x3 D3 s3 VDD VSS sg13g2_buf_1
x2 D2 s2 VDD VSS sg13g2_buf_1
x1 D1 s1 VDD VSS sg13g2_buf_1
x0 D0 s0 VDD VSS sg13g2_buf_1
.ends conversion

xcode993  d993_0 d993_1 d993_2 d993_3 d993_4 d993_5 d993_6 d993_7 d993_8 d993_9 vdd 0 conversion
+ b9=1 b8=1 b7=1 b6=1 b5=1 b4=0 b3=0 b2=0 b1=0 b0=1
xcode30   d30_0 d30_1 d30_2 d30_3 d30_4 d30_5 d30_6 d30_7 d30_8 d30_9 vdd 0 conversion
+ b9=0 b8=0 b7=0 b6=0 b5=0 b4=1 b3=1 b2=1 b1=1 b0=0
xcode102  d102_0 d102_1 d102_2 d102_3 d102_4 d102_5 d102_6 d102_7 d102_8 d102_9 vdd 0 conversion
+ b9=0 b8=0 b7=0 b6=1 b5=1 b4=0 b3=0 b2=1 b1=1 b0=0
xcode307  d307_0 d307_1 d307_2 d307_3 d307_4 d307_5 d307_6 d307_7 d307_8 d307_9 vdd 0 conversion
+ b9=0 b8=1 b7=0 b6=0 b5=1 b4=1 b3=0 b2=0 b1=1 b0=1
xcode512  d512_0 d512_1 d512_2 d512_3 d512_4 d512_5 d512_6 d512_7 d512_8 d512_9 vdd 0 conversion
+ b9=1 b8=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
xcode716  d716_0 d716_1 d716_2 d716_3 d716_4 d716_5 d716_6 d716_7 d716_8 d716_9 vdd 0 conversion
+ b9=1 b8=0 b7=1 b6=1 b5=0 b4=0 b3=1 b2=1 b1=0 b0=0
xcode921  d921_0 d921_1 d921_2 d921_3 d921_4 d921_5 d921_6 d921_7 d921_8 d921_9 vdd 0 conversion
+ b9=1 b8=1 b7=1 b6=0 b5=0 b4=1 b3=1 b2=0 b1=0 b0=1

* ------------------------------------------------------------------------------
* Sampling network: switch, DAC, drivers and the comparator core
* ------------------------------------------------------------------------------
* The core loads T with LAUNCH low. The switch has its own supply pin (VSW) and
* VREF is per copy, so the energy copies read the switch and the DAC apart.

.subckt front SOURCE SMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VREF VSW VDD VSS
rsource SOURCE vin {rsource}
xswitch vin t x SMP VREF VSW VSS sample_switch
xdac    t x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
xcore   t VSS VSS VSS VSS VSS VSS VSS VSS edge VDD VSS comparator_core
xwire   edge VSS cparasitic c=1f   $ buffer chain input and 20 um of Metal1
.ends front

* ------------------------------------------------------------------------------
* Steps from the previous sample to the new input
* ------------------------------------------------------------------------------
* Returning the DAC to the sampling code at R12 brings T back to the previous
* sample, so the switch sees the full step from the previous input to the new
* one. The new inputs are the ends of the -0.5 dBFS sine and mid-scale.

vlow   low   0 pwl(0 0.97 {11.5*tc} 0.97 {11.5*tc+edge} 0.03)
vhigh  high  0 pwl(0 0.03 {11.5*tc} 0.03 {11.5*tc+edge} 0.97)
vup    up    0 pwl(0 0.03 {11.5*tc} 0.03 {11.5*tc+edge} 0.5)
vdown  down  0 pwl(0 0.97 {11.5*tc} 0.97 {11.5*tc+edge} 0.5)

xlow   low   smp d993_0 d993_1 d993_2 d993_3 d993_4 d993_5 d993_6 d993_7 d993_8 d993_9 vref vdd vdd 0 front
xhigh  high  smp d30_0 d30_1 d30_2 d30_3 d30_4 d30_5 d30_6 d30_7 d30_8 d30_9 vref vdd vdd 0 front
xup    up    smp d30_0 d30_1 d30_2 d30_3 d30_4 d30_5 d30_6 d30_7 d30_8 d30_9 vref vdd vdd 0 front
xdown  down  smp d993_0 d993_1 d993_2 d993_3 d993_4 d993_5 d993_6 d993_7 d993_8 d993_9 vref vdd vdd 0 front

* ------------------------------------------------------------------------------
* Conversions at five inputs, each on its own VREF and switch supply
* ------------------------------------------------------------------------------

.subckt energy SOURCE SMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VDD VSS
vref    ref_source VSS {vref}
rref    ref_source ref 10
vsw     sw VSS {vdd}
xfront  SOURCE SMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 ref sw VDD VSS front
.ends energy

vin1   in1 0 0.1
vin3   in3 0 0.3
vin5   in5 0 0.5
vin7   in7 0 0.7
vin9   in9 0 0.9
xe1    in1 smp d102_0 d102_1 d102_2 d102_3 d102_4 d102_5 d102_6 d102_7 d102_8 d102_9 vdd 0 energy
xe3    in3 smp d307_0 d307_1 d307_2 d307_3 d307_4 d307_5 d307_6 d307_7 d307_8 d307_9 vdd 0 energy
xe5    in5 smp d512_0 d512_1 d512_2 d512_3 d512_4 d512_5 d512_6 d512_7 d512_8 d512_9 vdd 0 energy
xe7    in7 smp d716_0 d716_1 d716_2 d716_3 d716_4 d716_5 d716_6 d716_7 d716_8 d716_9 vdd 0 energy
xe9    in9 smp d921_0 d921_1 d921_2 d921_3 d921_4 d921_5 d921_6 d921_7 d921_8 d921_9 vdd 0 energy

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.save v(xlow.t) v(xhigh.t) v(xup.t) v(xdown.t)
+ i(v.xe1.vref) i(v.xe3.vref) i(v.xe5.vref) i(v.xe7.vref) i(v.xe9.vref)
+ i(v.xe1.vsw) i(v.xe3.vsw) i(v.xe5.vsw) i(v.xe7.vsw) i(v.xe9.vsw)
* With the outer NMOS on the wrong phase the slow operating point stopped
* on VREF from a plain Newton start; gmin stepping from the start finds it.
.option noopiter
.tran 1n {13*tc+10n} 0 5n

* error at the end of the cycle
.meas tran t_low   find v(xlow.t)  at={13*tc}
.meas tran t_high  find v(xhigh.t) at={13*tc}
.meas tran t_up    find v(xup.t)   at={13*tc}
.meas tran t_down  find v(xdown.t) at={13*tc}
.meas tran error_low_lsb   param='(t_low-0.03)*1024/vref'
.meas tran error_high_lsb  param='(t_high-0.97)*1024/vref'
.meas tran error_up_lsb    param='(t_up-0.5)*1024/vref'
.meas tran error_down_lsb  param='(t_down-0.5)*1024/vref'
.meas tran error_lsb param='max(max(abs(error_low_lsb),abs(error_high_lsb)),max(abs(error_up_lsb),abs(error_down_lsb)))'

* time constant from the tail, where the error falls from e^-2 to e^-5 of the step
.meas tran e2_low  when v(xlow.t)=0.157215  fall=last
.meas tran e5_low  when v(xlow.t)=0.036334  fall=last
.meas tran e2_high when v(xhigh.t)=0.842785 rise=last
.meas tran e5_high when v(xhigh.t)=0.963666 rise=last
.meas tran e2_up   when v(xup.t)=0.436393   rise=last
.meas tran e5_up   when v(xup.t)=0.496833   rise=last
.meas tran e2_down when v(xdown.t)=0.563607 fall=last
.meas tran e5_down when v(xdown.t)=0.503167 fall=last
.meas tran tau_low_ns  param='(e5_low-e2_low)/3*1e9'
.meas tran tau_high_ns param='(e5_high-e2_high)/3*1e9'
.meas tran tau_up_ns   param='(e5_up-e2_up)/3*1e9'
.meas tran tau_down_ns param='(e5_down-e2_down)/3*1e9'
.meas tran tau_mid_ns  param='max(tau_up_ns,tau_down_ns)'
.meas tran tau_ns      param='max(max(tau_low_ns,tau_high_ns),tau_mid_ns)'

* energy of one conversion, cycle 0.5 to 12.5, averaged over the five inputs
.meas tran q_ref1 integ i(v.xe1.vref) from={0.5*tc} to={12.5*tc}
.meas tran q_ref3 integ i(v.xe3.vref) from={0.5*tc} to={12.5*tc}
.meas tran q_ref5 integ i(v.xe5.vref) from={0.5*tc} to={12.5*tc}
.meas tran q_ref7 integ i(v.xe7.vref) from={0.5*tc} to={12.5*tc}
.meas tran q_ref9 integ i(v.xe9.vref) from={0.5*tc} to={12.5*tc}
.meas tran q_sw1  integ i(v.xe1.vsw)  from={0.5*tc} to={12.5*tc}
.meas tran q_sw3  integ i(v.xe3.vsw)  from={0.5*tc} to={12.5*tc}
.meas tran q_sw5  integ i(v.xe5.vsw)  from={0.5*tc} to={12.5*tc}
.meas tran q_sw7  integ i(v.xe7.vsw)  from={0.5*tc} to={12.5*tc}
.meas tran q_sw9  integ i(v.xe9.vsw)  from={0.5*tc} to={12.5*tc}
.meas tran vref_energy_pj   param='-(q_ref1+q_ref3+q_ref5+q_ref7+q_ref9)/5*vref*1e12'
.meas tran switch_energy_pj param='-(q_sw1+q_sw3+q_sw5+q_sw7+q_sw9)/5*vdd*1e12'
.meas tran vref_power_uw    param='vref_energy_pj*fclk/12*1e-6'
.meas tran switch_power_uw  param='switch_energy_pj*fclk/12*1e-6'

.end
