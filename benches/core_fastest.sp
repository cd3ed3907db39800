* ==============================================================================
* core_fastest.sp -- comparator core delay at the fastest trim code
* ==============================================================================

.include "../spice/buffer_chain.spice"
.include "../spice/decision_ff.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.include "$ROOT/benches/core_launch.inc"

* Fastest code: CUR 15, INV 0, DEL 0
xcore  t launch vdd vdd vdd vdd 0 0 0 edge vdd 0 comparator_core
xchain edge 0 0 0 0 d vdd 0 buffer_chain
xff    d 0 dec vdd 0 decision_ff

.tran 1n 10u

.meas tran core     trig v(launch) val={vdd/2} rise=2 targ v(edge) val={vdd/2} rise=2
.meas tran delay_ns param='core*1e9'
.end
