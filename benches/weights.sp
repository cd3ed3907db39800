* ==============================================================================
* weights.sp -- bit weights and span of the DAC on T
* ==============================================================================

.param tc   = {1/fclk}
.param edge = 1n

vdd    vdd  0 {vdd}
vref   ref_source 0 {vref}
rref   ref_source vref 10

* ------------------------------------------------------------------------------
* One copy a bit, each stepping its own bottom plate about 0.5 V
* ------------------------------------------------------------------------------
* Copy k samples 0.5 V plus half its nominal step, so T swings evenly about the
* comparator's trip level and every weight is read where the conversion reads
* it. After sampling, bit k leaves the sampling code for 0.5 us and returns.
* Bit 9 starts at 1 (plate at 0 V) and steps T up; the others step T down.

vsmp   smp_source 0 pwl(0 {vdd} {tc} {vdd} {tc+edge} 0)
xsmp   smp  smp_source vdd 0 sg13g2_buf_1
xhigh  high vdd        vdd 0 sg13g2_buf_1
xlow   low  0          vdd 0 sg13g2_buf_1

vup    up_source   0 pwl(0 {vdd} {tc+0.2u} {vdd} {tc+0.2u+edge} 0 {tc+0.7u} 0 {tc+0.7u+edge} {vdd})
vdown  down_source 0 pwl(0 0 {tc+0.2u} 0 {tc+0.2u+edge} {vdd} {tc+0.7u} {vdd} {tc+0.7u+edge} 0)
xup    up   up_source   vdd 0 sg13g2_buf_1
xdown  down down_source vdd 0 sg13g2_buf_1

* The comparator core loads T with LAUNCH low, as between decisions.
.subckt front SMP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 VREF VDD VSS level=0.5
vlevel  source VSS {level}
rsource source vin {rsource}
xswitch vin t x SMP VREF VDD VSS sample_switch
xdac    t x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
xcore   t VSS VSS VSS VSS VSS VSS VSS VSS edge VDD VSS comparator_core
xwire   edge VSS cparasitic c=1f   $ buffer chain input and 20 um of Metal1
.ends front

*          D0   D1   D2   D3   D4   D5   D6   D7   D8   D9
xbit9  smp low  low  low  low  low  low  low  low  low  up   vref vdd 0 front level=0.25
xbit8  smp low  low  low  low  low  low  low  low  down high vref vdd 0 front level=0.625
xbit7  smp low  low  low  low  low  low  low  down low  high vref vdd 0 front level=0.5625
xbit6  smp low  low  low  low  low  low  down low  low  high vref vdd 0 front level=0.53125
xbit5  smp low  low  low  low  low  down low  low  low  high vref vdd 0 front level=0.515625
xbit4  smp low  low  low  low  down low  low  low  low  high vref vdd 0 front level=0.5078125
xbit3  smp low  low  low  down low  low  low  low  low  high vref vdd 0 front level=0.50390625
xbit2  smp low  low  down low  low  low  low  low  low  high vref vdd 0 front level=0.501953125
xbit1  smp low  down low  low  low  low  low  low  low  high vref vdd 0 front level=0.5009765625
xbit0  smp down low  low  low  low  low  low  low  low  high vref vdd 0 front level=0.50048828125

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
* T is read 10 ns before the step (p), 100 ns and 490 ns after it (s, q) and
* 490 ns after the return (r). Averaging the step out and the step back cancels
* the droop, and s - q is what the plate has left to settle after 100 ns.

.save v(xbit9.t) v(xbit8.t) v(xbit7.t) v(xbit6.t) v(xbit5.t)
+ v(xbit4.t) v(xbit3.t) v(xbit2.t) v(xbit1.t) v(xbit0.t)
* At the slow crossings (ss, 1.08 V) the plain Newton run of the operating
* point failed; gmin stepping from the start finds it (make crossings).
.option noopiter
.tran 1n {tc+1.2u} 0 5n

.meas tran p9 find v(xbit9.t) at={tc+0.19u}
.meas tran s9 find v(xbit9.t) at={tc+0.3u}
.meas tran q9 find v(xbit9.t) at={tc+0.69u}
.meas tran r9 find v(xbit9.t) at={tc+1.19u}
.meas tran p8 find v(xbit8.t) at={tc+0.19u}
.meas tran s8 find v(xbit8.t) at={tc+0.3u}
.meas tran q8 find v(xbit8.t) at={tc+0.69u}
.meas tran r8 find v(xbit8.t) at={tc+1.19u}
.meas tran p7 find v(xbit7.t) at={tc+0.19u}
.meas tran s7 find v(xbit7.t) at={tc+0.3u}
.meas tran q7 find v(xbit7.t) at={tc+0.69u}
.meas tran r7 find v(xbit7.t) at={tc+1.19u}
.meas tran p6 find v(xbit6.t) at={tc+0.19u}
.meas tran s6 find v(xbit6.t) at={tc+0.3u}
.meas tran q6 find v(xbit6.t) at={tc+0.69u}
.meas tran r6 find v(xbit6.t) at={tc+1.19u}
.meas tran p5 find v(xbit5.t) at={tc+0.19u}
.meas tran s5 find v(xbit5.t) at={tc+0.3u}
.meas tran q5 find v(xbit5.t) at={tc+0.69u}
.meas tran r5 find v(xbit5.t) at={tc+1.19u}
.meas tran p4 find v(xbit4.t) at={tc+0.19u}
.meas tran s4 find v(xbit4.t) at={tc+0.3u}
.meas tran q4 find v(xbit4.t) at={tc+0.69u}
.meas tran r4 find v(xbit4.t) at={tc+1.19u}
.meas tran p3 find v(xbit3.t) at={tc+0.19u}
.meas tran s3 find v(xbit3.t) at={tc+0.3u}
.meas tran q3 find v(xbit3.t) at={tc+0.69u}
.meas tran r3 find v(xbit3.t) at={tc+1.19u}
.meas tran p2 find v(xbit2.t) at={tc+0.19u}
.meas tran s2 find v(xbit2.t) at={tc+0.3u}
.meas tran q2 find v(xbit2.t) at={tc+0.69u}
.meas tran r2 find v(xbit2.t) at={tc+1.19u}
.meas tran p1 find v(xbit1.t) at={tc+0.19u}
.meas tran s1 find v(xbit1.t) at={tc+0.3u}
.meas tran q1 find v(xbit1.t) at={tc+0.69u}
.meas tran r1 find v(xbit1.t) at={tc+1.19u}
.meas tran p0 find v(xbit0.t) at={tc+0.19u}
.meas tran s0 find v(xbit0.t) at={tc+0.3u}
.meas tran q0 find v(xbit0.t) at={tc+0.69u}
.meas tran r0 find v(xbit0.t) at={tc+1.19u}

* weights in LSB of a 1.0 V, 1024-code span
.meas tran weight9_lsb param='((q9-p9)+(q9-r9))/2*1024/vref'
.meas tran weight8_lsb param='((p8-q8)+(r8-q8))/2*1024/vref'
.meas tran weight7_lsb param='((p7-q7)+(r7-q7))/2*1024/vref'
.meas tran weight6_lsb param='((p6-q6)+(r6-q6))/2*1024/vref'
.meas tran weight5_lsb param='((p5-q5)+(r5-q5))/2*1024/vref'
.meas tran weight4_lsb param='((p4-q4)+(r4-q4))/2*1024/vref'
.meas tran weight3_lsb param='((p3-q3)+(r3-q3))/2*1024/vref'
.meas tran weight2_lsb param='((p2-q2)+(r2-q2))/2*1024/vref'
.meas tran weight1_lsb param='((p1-q1)+(r1-q1))/2*1024/vref'
.meas tran weight0_lsb param='((p0-q0)+(r0-q0))/2*1024/vref'

* span, its attenuation against the ideal 1023/1024 V, and the two major steps
.meas tran sum_lsb param='weight9_lsb+weight8_lsb+weight7_lsb+weight6_lsb+weight5_lsb+weight4_lsb+weight3_lsb+weight2_lsb+weight1_lsb+weight0_lsb'
.meas tran span_v  param='sum_lsb*vref/1024'
.meas tran k_span  param='sum_lsb/1023'
.meas tran dnl_512_lsb param='(weight9_lsb-(sum_lsb-weight9_lsb))/(sum_lsb/1023)-1'
.meas tran dnl_32_lsb  param='(weight5_lsb-(weight4_lsb+weight3_lsb+weight2_lsb+weight1_lsb+weight0_lsb))/(sum_lsb/1023)-1'

* what is left 100 ns after each step
.meas tran settle9_lsb param='abs(s9-q9)*1024/vref'
.meas tran settle8_lsb param='abs(s8-q8)*1024/vref'
.meas tran settle7_lsb param='abs(s7-q7)*1024/vref'
.meas tran settle6_lsb param='abs(s6-q6)*1024/vref'
.meas tran settle5_lsb param='abs(s5-q5)*1024/vref'
.meas tran settle4_lsb param='abs(s4-q4)*1024/vref'
.meas tran settle3_lsb param='abs(s3-q3)*1024/vref'
.meas tran settle2_lsb param='abs(s2-q2)*1024/vref'
.meas tran settle1_lsb param='abs(s1-q1)*1024/vref'
.meas tran settle0_lsb param='abs(s0-q0)*1024/vref'
.meas tran settle_lsb param='max(max(max(settle9_lsb,settle8_lsb),max(settle7_lsb,settle6_lsb)),max(max(settle5_lsb,settle4_lsb),max(max(settle3_lsb,settle2_lsb),max(settle1_lsb,settle0_lsb))))'

.end
