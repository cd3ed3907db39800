* ==============================================================================
* powerdown.sp -- supply current in power-down with the clock running
* ==============================================================================

.include "../spice/comparator.spice"
.include "../spice/doudel.spice"
.include "../build/sar_logic.spice"
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

* ------------------------------------------------------------------------------
* Supplies, clock and pins
* ------------------------------------------------------------------------------

vdda   vdda       0 {vdd}
vddd   vddd       0 {vdd}
vref   ref_source 0 {vref}
rref   ref_source vref 10

* The clock keeps running through the whole run, PD is high from the start.
vclk   clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk   clk_source clk 100
vpd    pd_source  0 {vdd}
rpd    pd_source  pd 1k

* mid-scale trim code and input
vcur   cur_source 0 {vdd}
rcur3  cur_source cur3 1k
rcur0  0 cur0 1k
rcur1  0 cur1 1k
rcur2  0 cur2 1k
rinv2  cur_source inv2 1k
rinv0  0 inv0 1k
rinv1  0 inv1 1k
rdel3  cur_source del3 1k
rdel0  0 del0 1k
rdel1  0 del1 1k
rdel2  0 del2 1k
vin    vin_source 0 {vref/2}
rin    vin_source vin {rsource}

xdut vin clk pd cur0 cur1 cur2 cur3 inv0 inv1 inv2 del0 del1 del2 del3
+ data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 done vref vdda vddd 0 doudel

cdata0 data0 0 10f
cdata1 data1 0 10f
cdata2 data2 0 10f
cdata3 data3 0 10f
cdata4 data4 0 10f
cdata5 data5 0 10f
cdata6 data6 0 10f
cdata7 data7 0 10f
cdata8 data8 0 10f
cdata9 data9 0 10f
cdone  done  0 10f

* ------------------------------------------------------------------------------
* Current from a transient, averaged over six clock periods from 3 us
* ------------------------------------------------------------------------------

.save vdda#branch vddd#branch vref#branch
.tran 1n 8u 0 20n
.meas tran i_analog avg i(vdda) from=3u to=8u
.meas tran i_logic  avg i(vddd) from=3u to=8u
.meas tran i_vref   avg i(vref) from=3u to=8u
.meas tran idd_analog_na param='-i_analog*1e9'
.meas tran idd_logic_na  param='-i_logic*1e9'
.meas tran iref_na       param='-i_vref*1e9'
.meas tran idd_na        param='-(i_analog+i_logic+i_vref)*1e9'
.end
