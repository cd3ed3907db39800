* ==============================================================================
* hold.sp -- top-plate droop through the hold
* ==============================================================================

.param tc   = {1/fclk}
.param edge = 1n

vdd    vdd        0 {vdd}
vref   ref_source 0 {vref}
rref   ref_source vref 10

* ------------------------------------------------------------------------------
* Sampling for one cycle, then hold
* ------------------------------------------------------------------------------
* Each copy samples its level in cycle 0. The input then moves to 0 or 1 V and
* the five LSB bits go to 1, which takes T down by 30 mV to 0.25 or 0.75 V and
* leaves X near 0 V, where the X reset leaks the most.

vsmp   smp_source 0 pwl(0 {vdd} {tc} {vdd} {tc+edge} 0)
xsmp   smp  smp_source vdd 0 sg13g2_buf_1
vlsb   lsb_source 0 pwl(0 0 {tc+60n} 0 {tc+60n+edge} {vdd})
xlsb   lsb  lsb_source vdd 0 sg13g2_buf_1
xhigh  high vdd        vdd 0 sg13g2_buf_1
xlow   low  0          vdd 0 sg13g2_buf_1

* The comparator core loads T with LAUNCH low, as between decisions.
.subckt front SOURCE SMP D0 D1 D2 D3 D4 D9 LOW VREF VDD VSS
rsource SOURCE vin {rsource}
xswitch vin t x SMP VREF VDD VSS sample_switch
xdac    t x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver D0 D1 D2 D3 D4 LOW LOW LOW LOW D9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
xcore   t VSS VSS VSS VSS VSS VSS VSS VSS edge VDD VSS comparator_core
xwire   edge VSS cparasitic c=1f   $ buffer chain input and 20 um of Metal1
.ends front

* The same without the comparator, to split the droop between the two blocks
.subckt bare SOURCE SMP D0 D1 D2 D3 D4 D9 LOW VREF VDD VSS
rsource SOURCE vin {rsource}
xswitch vin t x SMP VREF VDD VSS sample_switch
xdac    t x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver D0 D1 D2 D3 D4 LOW LOW LOW LOW D9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
.ends bare

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------

* input in hold at 0 or 1 V, T at 0.25 or 0.75 V
vv0t25 v0t25 0 pwl(0 0.2799 {tc+20n} 0.2799 {tc+20n+edge} 0)
vv0t75 v0t75 0 pwl(0 0.7799 {tc+20n} 0.7799 {tc+20n+edge} 0)
vv1t25 v1t25 0 pwl(0 0.2799 {tc+20n} 0.2799 {tc+20n+edge} 1)
vv1t75 v1t75 0 pwl(0 0.7799 {tc+20n} 0.7799 {tc+20n+edge} 1)
xv0t25 v0t25 smp lsb lsb lsb lsb lsb high low vref vdd 0 front
xv0t75 v0t75 smp lsb lsb lsb lsb lsb high low vref vdd 0 front
xv1t25 v1t25 smp lsb lsb lsb lsb lsb high low vref vdd 0 front
xv1t75 v1t75 smp lsb lsb lsb lsb lsb high low vref vdd 0 front

* switch and DAC alone, input at 0 V
xb0t25 v0t25 smp lsb lsb lsb lsb lsb high low vref vdd 0 bare
xb0t75 v0t75 smp lsb lsb lsb lsb lsb high low vref vdd 0 bare

* Before the first decision T still equals the input, anywhere in 0 to 1 V.
* The -0.5 dBFS sine reaches 0.028 and 0.972 V.
vf0    f0    0 0
vf028  f028  0 0.028
vf972  f972  0 0.972
vf1    f1    0 1
xf0    f0    smp low low low low low high low vref vdd 0 front
xf028  f028  smp low low low low low high low vref vdd 0 front
xf972  f972  smp low low low low low high low vref vdd 0 front
xf1    f1    smp low low low low low high low vref vdd 0 front

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* Droop over 8.3 us from 150 ns after SMP falls, first-cycle droop over one
* cycle from 20 ns after SMP falls.

.save v(xv0t25.t) v(xv0t75.t) v(xv1t25.t) v(xv1t75.t) v(xb0t25.t) v(xb0t75.t)
+ v(xf0.t) v(xf028.t) v(xf972.t) v(xf1.t) v(xv0t25.x)
* At the slow crossings (ss, 1.08 V) the plain Newton run of the operating
* point failed; gmin stepping from the start finds it (make crossings).
.option noopiter
.tran 1n {tc+150n+8.3u+10n} 0 20n

.meas tran v0t25_start find v(xv0t25.t) at={tc+150n}
.meas tran v0t25_end   find v(xv0t25.t) at={tc+150n+8.3u}
.meas tran v0t75_start find v(xv0t75.t) at={tc+150n}
.meas tran v0t75_end   find v(xv0t75.t) at={tc+150n+8.3u}
.meas tran v1t25_start find v(xv1t25.t) at={tc+150n}
.meas tran v1t25_end   find v(xv1t25.t) at={tc+150n+8.3u}
.meas tran v1t75_start find v(xv1t75.t) at={tc+150n}
.meas tran v1t75_end   find v(xv1t75.t) at={tc+150n+8.3u}
.meas tran b0t25_start find v(xb0t25.t) at={tc+150n}
.meas tran b0t25_end   find v(xb0t25.t) at={tc+150n+8.3u}
.meas tran b0t75_start find v(xb0t75.t) at={tc+150n}
.meas tran b0t75_end   find v(xb0t75.t) at={tc+150n+8.3u}
.meas tran x_start     find v(xv0t25.x) at={tc+150n}
.meas tran x_end       find v(xv0t25.x) at={tc+150n+8.3u}

.meas tran droop_v0_t25_uv param='(v0t25_end-v0t25_start)*1e6'
.meas tran droop_v0_t75_uv param='(v0t75_end-v0t75_start)*1e6'
.meas tran droop_v1_t25_uv param='(v1t25_end-v1t25_start)*1e6'
.meas tran droop_v1_t75_uv param='(v1t75_end-v1t75_start)*1e6'
.meas tran droop_uv        param='max(max(abs(droop_v0_t25_uv),abs(droop_v0_t75_uv)),max(abs(droop_v1_t25_uv),abs(droop_v1_t75_uv)))'
.meas tran droop_lsb       param='droop_uv*1e-6*1024/vref'
.meas tran switch_t25_uv   param='(b0t25_end-b0t25_start)*1e6'
.meas tran switch_t75_uv   param='(b0t75_end-b0t75_start)*1e6'
.meas tran x_droop_uv      param='(x_end-x_start)*1e6'

.meas tran f0_start   find v(xf0.t)   at={tc+20n}
.meas tran f0_end     find v(xf0.t)   at={2*tc+20n}
.meas tran f028_start find v(xf028.t) at={tc+20n}
.meas tran f028_end   find v(xf028.t) at={2*tc+20n}
.meas tran f972_start find v(xf972.t) at={tc+20n}
.meas tran f972_end   find v(xf972.t) at={2*tc+20n}
.meas tran f1_start   find v(xf1.t)   at={tc+20n}
.meas tran f1_end     find v(xf1.t)   at={2*tc+20n}
.meas tran first_0v_uv     param='(f0_end-f0_start)*1e6'
.meas tran first_0v028_uv  param='(f028_end-f028_start)*1e6'
.meas tran first_0v972_uv  param='(f972_end-f972_start)*1e6'
.meas tran first_1v_uv     param='(f1_end-f1_start)*1e6'
.meas tran first_sine_lsb  param='max(abs(first_0v028_uv),abs(first_0v972_uv))*1e-6*1024/vref'
.meas tran first_rail_lsb  param='max(abs(first_0v_uv),abs(first_1v_uv))*1e-6*1024/vref'

.end
