* ==============================================================================
* settle.sp -- tracking settling of T through the source resistance
* ==============================================================================

.param tc   = {1/fclk}
.param edge = 1n

vdd    vdd  0 {vdd}
vref   vref 0 {vref}

* ------------------------------------------------------------------------------
* Converter timing
* ------------------------------------------------------------------------------
* SMP is high in cycle 0 of two conversions (from 0 and from 12 tc). In between
* the DAC runs the ideal successive approximation of the first input, so each
* copy arrives at the second sample in the state a real conversion leaves.

vsmp   smp_source 0 pwl(0 {vdd} {tc} {vdd} {tc+edge} 0 {12*tc} 0 {12*tc+edge} {vdd})
xsmp   smp smp_source vdd 0 sg13g2_buf_1

* constant SMP and sampling code for the tracking copies
xtrack track vdd vdd 0 sg13g2_buf_1
xhigh  high  vdd vdd 0 sg13g2_buf_1
xlow   low   0   vdd 0 sg13g2_buf_1

* Decision bits b9 to b0 of the first conversion. Bit 9 is set during sampling
* and decided at R2, bit k (8 to 0) is set at R(10-k) and decided at R(11-k),
* and the sampling code returns at R12.
.subckt conversion D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VDD VSS
+ b9=0 b8=0 b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
v9 s9 VSS pwl(0 {vdd} {2*tc}  {vdd} {2*tc+edge}  {b9*vdd} {12*tc} {b9*vdd} {12*tc+edge} {vdd})
v8 s8 VSS pwl(0 0 {2*tc}  0 {2*tc+edge}  {vdd} {3*tc}  {vdd} {3*tc+edge}  {b8*vdd} {12*tc} {b8*vdd} {12*tc+edge} 0)
v7 s7 VSS pwl(0 0 {3*tc}  0 {3*tc+edge}  {vdd} {4*tc}  {vdd} {4*tc+edge}  {b7*vdd} {12*tc} {b7*vdd} {12*tc+edge} 0)
v6 s6 VSS pwl(0 0 {4*tc}  0 {4*tc+edge}  {vdd} {5*tc}  {vdd} {5*tc+edge}  {b6*vdd} {12*tc} {b6*vdd} {12*tc+edge} 0)
v5 s5 VSS pwl(0 0 {5*tc}  0 {5*tc+edge}  {vdd} {6*tc}  {vdd} {6*tc+edge}  {b5*vdd} {12*tc} {b5*vdd} {12*tc+edge} 0)
v4 s4 VSS pwl(0 0 {6*tc}  0 {6*tc+edge}  {vdd} {7*tc}  {vdd} {7*tc+edge}  {b4*vdd} {12*tc} {b4*vdd} {12*tc+edge} 0)
v3 s3 VSS pwl(0 0 {7*tc}  0 {7*tc+edge}  {vdd} {8*tc}  {vdd} {8*tc+edge}  {b3*vdd} {12*tc} {b3*vdd} {12*tc+edge} 0)
v2 s2 VSS pwl(0 0 {8*tc}  0 {8*tc+edge}  {vdd} {9*tc}  {vdd} {9*tc+edge}  {b2*vdd} {12*tc} {b2*vdd} {12*tc+edge} 0)
v1 s1 VSS pwl(0 0 {9*tc}  0 {9*tc+edge}  {vdd} {10*tc} {vdd} {10*tc+edge} {b1*vdd} {12*tc} {b1*vdd} {12*tc+edge} 0)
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

xcode1023 d1023_0 d1023_1 d1023_2 d1023_3 d1023_4 d1023_5 d1023_6 d1023_7 d1023_8 d1023_9 vdd 0 conversion
+ b9=1 b8=1 b7=1 b6=1 b5=1 b4=1 b3=1 b2=1 b1=1 b0=1
xcode0    d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 vdd 0 conversion
xcode307  d307_0 d307_1 d307_2 d307_3 d307_4 d307_5 d307_6 d307_7 d307_8 d307_9 vdd 0 conversion
+ b9=0 b8=1 b7=0 b6=0 b5=1 b4=1 b3=0 b2=0 b1=1 b0=1

* ------------------------------------------------------------------------------
* Sampling network: switch, DAC, drivers and the comparator input
* ------------------------------------------------------------------------------
* The comparator input is a 15 fF stand-in (1 um2 of gate, the plan's largest).

.subckt front SOURCE SMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VREF VDD VSS
rsource SOURCE vin {rsource}
xswitch vin t x SMP VREF VDD VSS sample_switch
xdac    t x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
xcomparator t VSS cparasitic c=15f
.ends front

* ------------------------------------------------------------------------------
* Steps from the previous sample to the new input
* ------------------------------------------------------------------------------
* Returning the DAC to the sampling code at R12 brings T back to the previous
* sample, so the switch sees the step from the previous input to the new one,
* whatever T was at the end of the conversion. 0.57 V is the slowest point of
* the switch at ss, 1.08 V, 0 C.

vto0   to0   0 pwl(0 1 {11.5*tc} 1 {11.5*tc+edge} 0)
vto1   to1   0 pwl(0 0 {11.5*tc} 0 {11.5*tc+edge} 1)
vup    up    0 pwl(0 0 {11.5*tc} 0 {11.5*tc+edge} 0.5)
vdown  down  0 pwl(0 1 {11.5*tc} 1 {11.5*tc+edge} 0.5)
vslow  slow  0 pwl(0 0 {11.5*tc} 0 {11.5*tc+edge} 0.57)

xto0   to0   smp d1023_0 d1023_1 d1023_2 d1023_3 d1023_4 d1023_5 d1023_6 d1023_7 d1023_8 d1023_9 vref vdd 0 front
xto1   to1   smp d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 vref vdd 0 front
xup    up    smp d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 vref vdd 0 front
xdown  down  smp d1023_0 d1023_1 d1023_2 d1023_3 d1023_4 d1023_5 d1023_6 d1023_7 d1023_8 d1023_9 vref vdd 0 front
xslow  slow  smp d0_0 d0_1 d0_2 d0_3 d0_4 d0_5 d0_6 d0_7 d0_8 d0_9 vref vdd 0 front

* ------------------------------------------------------------------------------
* One conversion at 0.3 V (code 307) on its own VREF and VDD
* ------------------------------------------------------------------------------

vrefc  vrefc 0 {vref}
vddc   vddc  0 {vdd}
vconv  conv  0 0.3
xconv  conv  smp d307_0 d307_1 d307_2 d307_3 d307_4 d307_5 d307_6 d307_7 d307_8 d307_9 vrefc vddc 0 front

* ------------------------------------------------------------------------------
* Tracking a full-scale 10 kHz sine, SMP held high
* ------------------------------------------------------------------------------
* The sine crosses 0.5 V rising at 8 us and passes 0.57 V at 10.24 us.

vsine  sine  0 sin(0.5 0.5 10k 0 0 -28.8)
xsine  sine  track low low low low low low low low low high vref vdd 0 front

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.save v(xto0.t) v(xto1.t) v(xup.t) v(xdown.t) v(xslow.t) v(xsine.t) v(sine)
+ v(xto0.x) vrefc#branch vddc#branch

* error at the end of the cycle
.meas tran t_to0   find v(xto0.t)  at={13*tc}
.meas tran t_to1   find v(xto1.t)  at={13*tc}
.meas tran t_up    find v(xup.t)   at={13*tc}
.meas tran t_down  find v(xdown.t) at={13*tc}
.meas tran t_slow  find v(xslow.t) at={13*tc}
.meas tran error_to0_lsb   param='t_to0*1024/vref'
.meas tran error_to1_lsb   param='(t_to1-1)*1024/vref'
.meas tran error_up_lsb    param='(t_up-0.5)*1024/vref'
.meas tran error_down_lsb  param='(t_down-0.5)*1024/vref'
.meas tran error_slow_lsb  param='(t_slow-0.57)*1024/vref'
.meas tran error_lsb param='max(max(max(abs(error_to0_lsb),abs(error_to1_lsb)),max(abs(error_up_lsb),abs(error_down_lsb))),abs(error_slow_lsb))'

* time constant from the tail, error e^-2 to e^-5 of the step
.meas tran e2_to0  when v(xto0.t)=0.13534  fall=last
.meas tran e5_to0  when v(xto0.t)=0.006738 fall=last
.meas tran e2_to1  when v(xto1.t)=0.86466  rise=last
.meas tran e5_to1  when v(xto1.t)=0.99326  rise=last
.meas tran e2_up   when v(xup.t)=0.43233   rise=last
.meas tran e5_up   when v(xup.t)=0.49663   rise=last
.meas tran e2_down when v(xdown.t)=0.56767 fall=last
.meas tran e5_down when v(xdown.t)=0.50337 fall=last
.meas tran e2_slow when v(xslow.t)=0.49286 rise=last
.meas tran e5_slow when v(xslow.t)=0.56616 rise=last
.meas tran tau_to0_ns  param='(e5_to0-e2_to0)/3*1e9'
.meas tran tau_to1_ns  param='(e5_to1-e2_to1)/3*1e9'
.meas tran tau_up_ns   param='(e5_up-e2_up)/3*1e9'
.meas tran tau_down_ns param='(e5_down-e2_down)/3*1e9'
.meas tran tau_slow_ns param='(e5_slow-e2_slow)/3*1e9'

* X at the end of the cycle (X errors at the sampling instant do not reach T)
.meas tran x_to0 find v(xto0.x) at={13*tc}
.meas tran x_error_mv param='(x_to0-vref)*1e3'

* tracking lag, positive when T trails the source
.meas tran sine_zero find v(sine)   at=8u
.meas tran t_zero    find v(xsine.t) at=8u
.meas tran lag_zero_lsb param='(sine_zero-t_zero)*1024/vref'
.meas tran sine_slow find v(sine)   at=10.24u
.meas tran t_sine    find v(xsine.t) at=10.24u
.meas tran lag_slow_lsb param='(sine_slow-t_sine)*1024/vref'

* energy of one conversion, cycle 0.5 to 12.5
.meas tran q_ref integ i(vrefc) from={0.5*tc} to={12.5*tc}
.meas tran q_vdd integ i(vddc)  from={0.5*tc} to={12.5*tc}
.meas tran vref_energy_pj param='-q_ref*vref*1e12'
.meas tran vdd_energy_pj  param='-q_vdd*vdd*1e12'
.meas tran vref_power_uw  param='vref_energy_pj*fclk/12*1e-6'
.meas tran vdd_power_uw   param='vdd_energy_pj*fclk/12*1e-6'

.tran 1n {13*tc+10n} 0 5n


.end
