* ==============================================================================
* charge.sp -- nonlinear charge on the top plate
* ==============================================================================

vdd    vdd        0 {vdd}
vref   ref_source 0 {vref}
rref   ref_source vref 10

* ------------------------------------------------------------------------------
* Hold state
* ------------------------------------------------------------------------------
* SMP low, LAUNCH low and the DAC at the sampling code, as between decisions.
* Every copy has its own source on T, which the sweep below steps from 0 to 1 V.

xsmp   smp  0   vdd 0 sg13g2_buf_1
xhigh  high vdd vdd 0 sg13g2_buf_1
xlow   low  0   vdd 0 sg13g2_buf_1
vin    in_source 0 0.5
rin    in_source vin {rsource}

.subckt dac T LOW HIGH VREF VSS
xdac    T x b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VSS dac_array
xdriver LOW LOW LOW LOW LOW LOW LOW LOW LOW HIGH b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 VREF VSS dac_driver
.ends dac

* all blocks on T
vt_all    t_all    0 dc 0 ac 1
xswitch   vin t_all xa smp vref vdd 0 sample_switch
xdac      t_all low high vref 0 dac
xcore     t_all 0 0 0 0 0 0 0 0 edge vdd 0 comparator_core
xwire     edge 0 cparasitic c=1f   $ buffer chain input and 20 um of Metal1

* each block alone
vt_switch t_switch 0 dc 0 ac 1
xswitch1  vin t_switch xs smp vref vdd 0 sample_switch
xbridge1  t_switch xs cap_cmim w=8.12u l=8.12u   $ the bridge, so X moves as it does in the DAC
vt_core   t_core   0 dc 0 ac 1
xcore1    t_core 0 0 0 0 0 0 0 0 edge1 vdd 0 comparator_core
xwire1    edge1 0 cparasitic c=1f
vt_dac    t_dac    0 dc 0 ac 1
xdac1     t_dac low high vref 0 dac

* ------------------------------------------------------------------------------
* Capacitance against voltage, integrated to charge
* ------------------------------------------------------------------------------
* The capacitance of each copy is read at 10 kHz at 41 bias points, so leakage
* and step size do not enter the charge. The charge is fitted with a line; the
* rest, divided by the total capacitance, is the error it leaves on T.

.control
set num_threads=1
let lsb = vector(1)
let points = 41
let step = 1 / (points - 1)
let probe_hz = 10k
let volts = vector(points) * step
let cap_all = vector(points)
let cap_switch = vector(points)
let cap_core = vector(points)
let cap_dac = vector(points)
let q_all = vector(points) * 0
let q_switch = vector(points) * 0
let q_core = vector(points) * 0
let q_dac = vector(points) * 0
let level = 0
let index = 0
op
let lsb[0] = v(vref) / 1024
while index < points
  let level = volts[index]
  alter vt_all dc = $&level
  alter vt_switch dc = $&level
  alter vt_core dc = $&level
  alter vt_dac dc = $&level
  ac lin 1 $&probe_hz $&probe_hz
  let cap_all[index] = -imag(vt_all#branch) / (2 * pi * probe_hz)
  let cap_switch[index] = -imag(vt_switch#branch) / (2 * pi * probe_hz)
  let cap_core[index] = -imag(vt_core#branch) / (2 * pi * probe_hz)
  let cap_dac[index] = -imag(vt_dac#branch) / (2 * pi * probe_hz)
  let index = index + 1
end
setplot const

* charge by the trapezoid rule
let index = 1
while index < points
  let q_all[index] = q_all[index - 1] + (cap_all[index - 1] + cap_all[index]) * step / 2
  let q_switch[index] = q_switch[index - 1] + (cap_switch[index - 1] + cap_switch[index]) * step / 2
  let q_core[index] = q_core[index - 1] + (cap_core[index - 1] + cap_core[index]) * step / 2
  let q_dac[index] = q_dac[index - 1] + (cap_dac[index - 1] + cap_dac[index]) * step / 2
  let index = index + 1
end

* residual after offset and gain, in LSB of the total capacitance
let dv = volts - mean(volts)
let total_pf = mean(dv * (q_all - mean(q_all))) / mean(dv * dv) * 1e12
let r_all = q_all - mean(q_all) - dv * mean(dv * (q_all - mean(q_all))) / mean(dv * dv)
let r_switch = q_switch - mean(q_switch) - dv * mean(dv * (q_switch - mean(q_switch))) / mean(dv * dv)
let r_core = q_core - mean(q_core) - dv * mean(dv * (q_core - mean(q_core))) / mean(dv * dv)
let r_dac = q_dac - mean(q_dac) - dv * mean(dv * (q_dac - mean(q_dac))) / mean(dv * dv)
let scale = 1e-12 * total_pf * lsb
let residual_lsb = sqrt(mean(r_all * r_all)) / scale
let residual_peak_lsb = vecmax(abs(r_all)) / scale
let switch_residual_lsb = sqrt(mean(r_switch * r_switch)) / scale
let core_residual_lsb = sqrt(mean(r_core * r_core)) / scale
let dac_residual_lsb = sqrt(mean(r_dac * r_dac)) / scale
let core_cap_ff = mean(cap_core) * 1e15
let switch_cap_ff = mean(cap_switch) * 1e15
print total_pf residual_lsb residual_peak_lsb
print switch_residual_lsb core_residual_lsb dac_residual_lsb
print switch_cap_ff core_cap_ff
.endc

.end
