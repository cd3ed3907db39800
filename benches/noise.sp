* noise.sp -- comparator input-referred noise, .noise estimate
* ==============================================================================
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so this figure is an estimate from .noise at one operating point.
* T sits at the trim level and the current source is held running with the
* chain at rest (EN and ENB forced), as during a decision. The noise on the
* bias line NBDN, referred to T, is integrated from 10 Hz to fclk, the noise
* bandwidth of a decision window of half a clock period. The starved stages'
* own noise and the NBUP mirror are not included.
* ==============================================================================

.include "../spice/comparator.spice"

* .noise needs the Sparse solver, not KLU
.option sparse

vdd       vdd           0 {vdd}
vtop      top_source    0 dc {vtrim} ac 1
rtop      top_source    t {rsource}
xdac      t             0 cap_cmim w=46u l=46u

* LAUNCH low; CUR 8, INV 1, DEL 8 through 1 kOhm
vlaunch   launch_source 0 0
rlaunch   launch_source launch 1k
vhigh     high_source   0 {vdd}
rhigh     high_source   high 1k
vlow      low_source    0 0
rlow      low_source    low 1k
xdut      t launch low low low low high low low high low low low high dec vdd 0 comparator
cdec      dec           0 5f

* Current source held on, as between LAUNCH rising and the latch setting
venable   xdut.xcore.en  0 {vdd}
venableb  xdut.xcore.enb 0 0

.noise v(xdut.xcore.nbdn) vtop dec 20 10 {fclk}

.control
run
setplot noise2
let input_noise_uv = inoise_total * 1e6
* 1 LSB = 1.0 V / 1024 of the bench reference
let input_noise_lsb = inoise_total * 1024 / 1.0
print input_noise_uv input_noise_lsb
.endc
.end
