* ==============================================================================
* core_launch.inc -- top plate on the DAC and two launches for a core deck
* ==============================================================================

.param edge   = 1n
.param launch = 3u

* Charge tolerance of 0.1 fC, as in the converter and trial decks: with
* ngspice's 10 fC a Newton iteration across a chain edge was left at nan and
* the slow delay and fast fastest-code decks stopped with 'timestep too small'.
.option chgtol=1e-16

vdd    vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Top plate at the trim level, on the DAC's capacitance
* ------------------------------------------------------------------------------

vtrim  trim_source 0 {vtrim}
rtrim  trim_source t {rsource}
xdac   t 0 cap_cmim w=46.2u l=46.2u                 $ 3.2 pF, the DAC seen from T

* ------------------------------------------------------------------------------
* Two launches through a kit buffer; the second is measured
* ------------------------------------------------------------------------------
* LAUNCH stays high far longer than half a period, so a corner whose delay
* misses the window still gives a figure.

vlaunch launch_source 0 pwl(0 0 1u 0 {1u+edge} {vdd} {1u+launch} {vdd} {1u+launch+edge} 0
+                         6u 0 {6u+edge} {vdd} {6u+launch} {vdd} {6u+launch+edge} 0)
xlaunch launch launch_source vdd 0 sg13g2_buf_1
