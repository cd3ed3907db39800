* ==============================================================================
* core_delay.sp -- comparator core delay at the middle trim code
* ==============================================================================

.include "../spice/buffer_chain.spice"
.include "../spice/decision_ff.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.include "$ROOT/benches/core_launch.inc"

* Middle code: CUR 8, INV 4, DEL 8
xcore  t launch 0 0 0 vdd 0 0 vdd edge vdd 0 comparator_core
xchain edge 0 0 0 vdd d vdd 0 buffer_chain
xff    d 0 dec vdd 0 decision_ff

* ------------------------------------------------------------------------------
* Buffer chain alone at both ends of DEL, for the trim window
* ------------------------------------------------------------------------------

vstep  step_source 0 pwl(0 0 6u 0 {6u+edge} {vdd})
xstep  step step_source vdd 0 sg13g2_buf_1
xshort step 0   0   0   0   short vdd 0 buffer_chain
xlong  step vdd vdd vdd vdd long  vdd 0 buffer_chain
xffs   short 0 decs vdd 0 decision_ff
xffl   long  0 decl vdd 0 decision_ff

.tran 1n 10u

.meas tran core        trig v(launch) val={vdd/2} rise=2 targ v(edge) val={vdd/2} rise=2
.meas tran buffer      trig v(edge)   val={vdd/2} rise=2 targ v(d)    val={vdd/2} rise=2
.meas tran short_delay trig v(step)   val={vdd/2} rise=1 targ v(short) val={vdd/2} rise=1
.meas tran long_delay  trig v(step)   val={vdd/2} rise=1 targ v(long)  val={vdd/2} rise=1
.meas tran delay_ns        param='core*1e9'
.meas tran buffer_mid_ns   param='buffer*1e9'
.meas tran buffer_short_ns param='short_delay*1e9'
.meas tran buffer_long_ns  param='long_delay*1e9'
.end
