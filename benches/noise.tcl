# ==============================================================================
# noise.tcl -- comparator input-referred noise at the trim code
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. tcl noise.tcl]

set vtrim [spice::parameter vtrim]
set vref  [spice::parameter vref]
set fclk  [spice::parameter fclk]

# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------

set code   [trim::search]
set stages [noise::path [dict get $code inv]]

# ------------------------------------------------------------------------------
# Delay slope
# ------------------------------------------------------------------------------

# The lower launch sits at vtrim, where the trim code is known to decide 1.
# Further below, the chain can miss S before LAUNCH falls, and the delay
# is then not measured.
set lower  [noise::launch $code $vtrim slope_lower]
set upper  [noise::launch $code [expr {$vtrim + $noise::rise}] slope_upper]
set slope  [noise::slope $lower $upper $noise::rise]
set delays [lmap a $lower b $upper {expr {0.5 * ($a + $b)}}]

# ------------------------------------------------------------------------------
# Noise referred through the delay
# ------------------------------------------------------------------------------

# Stage k moves a fixed charge with its starver current I_k, so a change dI_k
# moves the decision by tau_k dI_k / I_k. Each noise deck holds the stages of
# one polarity in mid-transition and sums these terms into a delay jitter,
# which the slope refers to T. The bias network (XMIN with its bias and XMGM,
# the PMOS mirror, the NBDN diode, the NBUP mirror and diode) acts over the
# whole decision, half a clock period, so its band ends at fclk. A stage's
# own devices act only during its delay tau_k, so theirs ends at 1/(2 tau_k).
# The first stage's time includes the start of the bias lines and the last
# one's the latch, which overstates their weight. The latch's own devices,
# the buffer chain and the flip-flop are left out: T does not move their edges.

set runs   [dict create]
set linear 0.0

# bias band, both polarities
foreach state {n p} {
    lassign [noise::run $code $state $delays $fclk noise_${state}_bias] found gain
    dict set runs [list $state bias] $found
    set linear [expr {$linear + $gain * 1e-3}]
}

# each stage in its own band
foreach stage $stages delay $delays {
    set name noise_[noise::node $stage]
    lassign [noise::run $code [noise::polarity $stage] $delays [noise::band $delay] $name] found
    dict set runs [list stage $stage] $found
}
set found [noise::combine $runs $stages]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

lassign [noise::sum $found *] power flicker

# ngspice has no periodic noise analysis
puts "noise: .noise estimate at held operating points, referred to T through the delay slope"
puts "delay_ns = [format %.2f [tcl::mathop::+ {*}$delays]]"
puts "noise_slope_ns_per_mv = [format %.4f $slope]"
puts "noise_linear_slope_ns_per_mv = [format %.4f $linear]"
puts "noise_jitter_ps = [format %.1f [expr {sqrt($power) * 1e3}]]"
foreach group {xmin mirror nbdn nbup} {
    puts "noise_${group}_lsb = [format %.4f [noise::lsb [lindex [dict get $found $group] 0] $slope $vref]]"
}
puts "noise_stage_lsb = [format %.4f [noise::lsb [lindex [noise::sum $found stage*] 0] $slope $vref]]"
foreach stage $stages {
    set group [format stage%02d $stage]
    puts "noise_${group}_lsb = [format %.4f [noise::lsb [lindex [dict get $found $group] 0] $slope $vref]]"
}
puts "noise_other_lsb = [format %.4f [noise::lsb [lindex [noise::sum $found other] 0] $slope $vref]]"
puts "noise_flicker_share = [format %.3f [expr {$flicker / $power}]]"
puts "input_noise_uv = [format %.1f [expr {[noise::lsb $power $slope $vref] * $vref / 1024 * 1e6}]]"
puts "input_noise_lsb = [format %.4f [noise::lsb $power $slope $vref]]"
puts "cur = [dict get $code cur]"
puts "inv = [dict get $code inv]"
puts "del = [dict get $code del]"
puts "search_runs = $trim::count"
puts "search_cpu_s = [format %.1f $trim::seconds]"
puts "cpu_s = [format %.1f [expr {$trim::seconds + $noise::seconds}]]"
