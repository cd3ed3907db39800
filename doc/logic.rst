.. ==============================================================================
.. logic.rst -- sar_logic datasheet
.. ==============================================================================

sar_logic
=========

1 Design
--------

sar_logic is the control of the doudel converter. It counts the twelve cycles
of a conversion, samples the input, launches the comparator for each of the
ten bits, drives the DAC code, keeps the decisions and presents the result on
DATA with a one-cycle DONE. It is written in SystemVerilog (``rtl/sar_logic.sv``),
synthesized by Yosys onto sg13g2_stdcell (102 cells, budget 150) and
co-simulated in the converter benches as its cell netlist (section 9).

Every register uses the rising edge. The clock is stopped at the pin in
power-down, and only the counter, DONE and the release synchroniser are
clocked in every cycle. The stored bits, the result and the decision clock
come from the kit's clock-gating cell (sg13g2_lgcp_1), so each register is
clocked only at the edge at which it loads.

2 Ports
-------

The block has the ports below. All are full-swing logic on VDD.

====== ========= =====================================================================
Port   Direction Function
====== ========= =====================================================================
CLK    in        clock, 1.2 MHz, 50 % duty
PD     in        power-down, asynchronous, active high
DEC    in        decision of the comparator's flip-flop, valid after each DCLK edge
SMP    out       high in cycle 0: the top plate tracks VIN
LAUNCH out       high in the low phase of cycles 1 to 10: the comparator chain runs
DCLK   out       clock of the decision flip-flop, edges ending cycles 1 to 10
DAC    out [9:0] DAC code; DAC[k] = 1 puts bottom plate k at 0 V
DATA   out [9:0] result, straight binary, held for a whole conversion
DONE   out       high for the one cycle that follows each new DATA
====== ========= =====================================================================

Because DAC[k] = 1 takes bottom plate k to 0 V, DATA equals the ten decisions
(Design techniques for sub-microwatt analog sensor interfaces in advanced CMOS
technologies, section 3.4.2).

3 Conversion timing
-------------------

A conversion is cycles 0 to 11 of the gated clock, each from one rising edge R
to the next. The table gives the outputs in each cycle, with j = 11 - c the bit
decided at the edge that started cycle c.

===== ===== ======================= ========================== ===================================
Cycle SMP   LAUNCH                  Edge R that ends the cycle DAC during the cycle
===== ===== ======================= ========================== ===================================
0     high  low                     sampling ends              10_0000_0000
1     low   high in the low phase   DCLK, bit 9 decided        10_0000_0000
2..10 low   high in the low phase   DCLK, bit 10 - c decided,  bits above j stored, bit j = DEC,
                                    stored bit 11 - c loads    bit 10 - c = 1, bits below 0
11    low   low                     DATA and DONE load (R0)    bits 9..1 stored, bit 0 = DEC
===== ===== ======================= ========================== ===================================

In cycles 0 and 1 the DAC code does not depend on DEC, which is unknown after
power-up because the decision flip-flop has no reset. From cycle 2 on, DEC
reaches the DAC combinationally, so the bit just decided follows DEC as soon
as the decision flip-flop switches, and the DAC settles during the high phase,
before the next launch at the falling edge.

At R0, the edge that ends cycle 11, DATA takes {stored[9:1], DEC}, because bit
0 is then held only in DEC. DCLK does not pulse at R0, so DEC is stable there.
DONE rises at R0 and falls at the next edge. DATA and DONE load at no other
edge, so the first DONE after a release carries a complete conversion.

LAUNCH is formed as testing AND NOT gclk AND NOT PD by one kit gate (testing
is high in cycles 1 to 10). testing changes only while gclk is high, so LAUNCH
has no glitch, and PD holds it low while the reset ripples through the counter.

The cycle counter runs in a cyclic Gray code, so every step changes one
flip-flop and SMP is decoded by one NOR4 gate without hazards. The codes are
listed below.

===== ==== ===== ==== ===== ==== ===== ====
Cycle Code Cycle Code Cycle Code Cycle Code
===== ==== ===== ==== ===== ==== ===== ====
0     0000 3     0010 6     1111 9     1011
1     0001 4     0110 7     1110 10    1001
2     0011 5     0111 8     1010 11    1000
===== ==== ===== ==== ===== ==== ===== ====

4 Clocks
--------

CLK passes a kit gate (sg13g2_nor2b_1, CLK AND NOT PD) ahead of every other
load. Its output, the pin clock, feeds the two synchroniser flip-flops and
twelve clock-gating cells, which give the clocks below.

============ ===================== ===================================== ==================
Clock        Enable                Loads                                 Edges a conversion
============ ===================== ===================================== ==================
pin clock    PD low                2 synchroniser flip-flops, 12 ICGs    12
gclk         release synchronised  4 counter flip-flops, DONE, LAUNCH    12
DCLK         cycles 1 to 10        decision flip-flop (outside)          10
stored bit k cycle 11 - k          1 flip-flop                           1
DATA clock   cycle 11              10 flip-flops                         1
============ ===================== ===================================== ==================

Each ICG samples its enable while the pin clock is low and passes the next
rising edge. The enables are decoded from the counter, which changes just
after a rising edge, while the ICG latches are closed.

5 Power-down and release
------------------------

PD resets all 26 flip-flops at once and stops the pin clock, so nothing in the
block toggles while PD is high. The outputs then read SMP = 1, LAUNCH = 0,
DCLK = 0, DAC = 10_0000_0000, DATA = 0 and DONE = 0, whatever the state before.

After PD falls, two flip-flops clocked by the pin clock pass a 1 to the enable
of the gclk ICG. A clock pulse cut short by the release can reach only these
two flip-flops, because the gate stays closed until the enable has been high
through a low phase. The first gclk edge ends cycle 0. It is the third rising
edge of CLK after the release, or the second if PD falls while CLK is high,
because the pin clock then rises at the release and clocks the synchroniser.
The first DONE therefore follows the release by 12.5 to 13.5 clock periods,
and by one period more if the synchroniser loses an edge to the release.

6 Power-down rule for DONE
--------------------------

DATA loads and DONE rises at R0 only when cycle 11 has just ended. Both are
enabled by cycle 11 alone, so a repeated code still gives a DONE every twelve
cycles, and no edge after a release can load DATA before a complete conversion
has taken place. The first DONE after a release therefore carries the code of
the input sampled after that release, and DATA reads 0 until then.

7 Constraints for the routed flow
---------------------------------

Stored bit k is clocked at the edge that ends cycle 11 - k. At that same edge
the decision flip-flop replaces DEC with the decision of bit k - 1, so stored
bit 9 (and every stored bit after it) must take the old DEC while decision_ff
overwrites it. The same race exists at the DATA register for bit 0 at R0,
although DCLK does not pulse there. Both clocks come from identical ICGs on
the pin clock, and each stored-bit ICG drives one flip-flop, so in the netlist
the stored-bit clock is not the later one. The routed flow must still check
it as a hold path.

The minimum arrival of DEC at the D pins of the stored-bit and DATA registers
is to be constrained from decision_ff's fast-corner clock-to-Q delay, taken
from its transistor simulation, plus the routed delay of its clock input from
the DCLK pin of sar_logic. With that input delay, the flow's hold slack at the
fast corner covers the race. The flow is not built yet, so this constraint has
not been applied or checked.

8 Power
-------

The control's power is measured by the sine bench at the typical corner. The
block's transistor netlist (the kit's cell netlists, 102 cells) is run once
more on the CLK, PD and DEC edges of the co-simulated converter run, with
each output loaded by its wire estimate and the input of the block it
drives, over the same nine conversions. In the CI run of the README (section
2) that run stopped at its first time point; repeated outside signoff on the
same waveform after the fix, it drew 1.088 uW in 1140 s of analysis. The
budget of the logic is 1.5 uW.

9 Co-simulation
---------------

In the converter benches (sine, static, wake) the block runs as its
synthesized cell netlist in Icarus, inside ngspice through d_cosim, because
as kit transistors it made 86 % of every Newton iteration. ``make`` builds
one image a process corner (``build/cosim/sar_logic_tt.vvp``, ``_ss``,
``_ff``) from the Yosys netlist, the wrapper ``cosim/sar_cosim.v`` and a copy
of the kit's Verilog cell models in which ``synth/cell_models.tcl`` sets every
specify path to the cell's delay from the kit's Liberty (cell_rise and
cell_fall at 0.1 ns input transition and 5 fF load, the largest over the arcs
of a pin pair). The Liberty files are typ_1p20V_25C for tt, slow_1p08V_125C
for ss and fast_1p32V_m40C for ff; the kit has none at 0 C or 70 C. Icarus
compiles the images with -gspecify. It drops edge-sensitive ifnone paths, so
the script makes them unconditional with the same delay.

The subcircuit ``cosim/sar_logic.spice`` has the block's pins. CLK, PD and
DEC enter through sg13g2_buf_1 cells at transistor level and adc_bridges at
half the supply. Every output leaves through a dac_bridge at the corner's
supply, with 200 ps edges, into an sg13g2_inv_1 at transistor level, so no
bridge drives or loads an analog block. The wrapper turns every output into
a known level that is 0 in reset, because d_cosim starts its outputs at 0
and lost the changes that the models made while they settled from unknown
(design failures, entry 13). d_cosim shows an output 2 ns after its Icarus
event, twice the deck's 1 ns longest step, so all outputs lag CLK by that
much and keep their timing relative to each other (design failures, entries
16 and 17).

``make cosim-check`` converts 0.314 and 0.707 V with the co-simulated block
at the benches' step and at half of it, and with the transistor netlist at
the benches' step, each after the trim search of its corner. Its results are
given in the table below (``signoff sim recorded/runs.toml cosim_check``).

=========== ============ ============ ============ =====================================
Corner      Co-simulated Half step    Transistors  Largest edge shift (LAUNCH, DCLK, DAC)
=========== ============ ============ ============ =====================================
typ, 2 ns   319, 726     320, 727     320, 727     not compared: the codes differ
typ, 1 ns   319, 727     320, 727     320, 727     3.4 ns (half step against transistors)
slow, 1 ns  319, 725     319, 725     run stopped  no transistor run to compare
=========== ============ ============ ============ =====================================


10 Build and test
-----------------

The steps below are run from the repository root with PDK_ROOT set.

=========================== ===================================================================
Step                        Command
=========================== ===================================================================
Synthesis and SPICE netlist ``make logic``
Writer tests                ``tclsh tests/all.tcl`` (``tests/netlist_spice.test``)
Known-answer test, RTL      ``tests/rtl/run``
Known-answer test, netlist  ``tests/rtl/run build/sar_logic.v``
=========================== ===================================================================

Synthesis fails if the netlist has more than 150 cells or has lost one of the
kit cells that the RTL instantiates. The SPICE writer fails on an unknown
cell, an unconnected pin, an unreadable statement or an assign that would
join two ports or two constants. Constants are driven by sg13g2_tiehi and
sg13g2_tielo. The writer test needs ``build/sar_logic.v`` and fails without it.

The known-answer test runs the block around an ideal comparator, whose input
of code n is (n + 0.5)/1024 of VREF and whose DEC follows each DCLK edge by
5 ns. DEC is made unknown through cycles 0 and 1. The groups below are
checked, and the test exits non-zero on any failure.

========= =====================================================================
Group     Check
========= =====================================================================
sweep     all 1024 codes as consecutive conversions, DATA = n at every DONE
repeat    codes 0, 512 and 1023 five times each, a DONE every 12 periods
sequence  DONE every 12 periods and high for one, a DONE within 15 periods,
          10 LAUNCH pulses in low phases and 10 DCLK pulses a conversion,
          SMP high for one period, DATA changes only with DONE
wake      PD at 20 cycles and phases, release at 20 phases (both clock edges
          and 1 ps either side), the first DONE 12.5 to 14.5 periods after
          the release carries the input set at the release, DATA reads 0
          until then
known     no output unknown after PD is first asserted from an unknown state
powerdown reset values held, no output and no pin-clock edge while PD is high
========= =====================================================================

Both runs together take about 1 s of CPU (0.7 s for the RTL, 0.3 s for the
netlist, Icarus 13.0, no waveform dump).

The test was checked against deliberate faults in copies of
``rtl/sar_logic.sv``, each run through ``tests/rtl/run`` on the RTL and on
its synthesized netlist. The results are given in the table below.

=================================================== ========= ====================================
Fault                                               Result    Groups that fail
=================================================== ========= ====================================
DATA bit 0 from a stored register, not DEC          caught    sweep, repeat, wake
DONE and DATA also at the first edge after release  caught    wake, sequence, known
Counter reset to cycle 11                           caught    powerdown, wake, sequence, known
No trial bit for bits 8 to 0                        caught    sweep, repeat, wake
No trial bit for bit 0                              caught    sweep, repeat, wake
PD not gating the clock (pin gate a buffer)         caught    powerdown (RTL), synthesis (netlist)
DONE only when DATA changes                         caught    repeat, sequence
=================================================== ========= ====================================

Every fault was caught. The pin-gate fault is seen at RTL only through the
internal pin clock, because the outputs stay in reset. On the netlist it
stops at synthesis, which asserts the pin gate.

11 Known limitations
--------------------

DAC bits that keep their value across an edge can glitch right after it,
because DEC, the counter and the stored bits change within the same few
hundred picoseconds. The co-simulation check of section 9 shows such pulses
on DAC1, DAC4, DAC5 and DAC6, more of them with the Liberty delays than with
the transistor netlist. They end long before the next launch, so the DAC
settles, but each costs some charge from the DAC drivers.

The known-answer test checks outputs only at the clock level. It cannot see
the hold race of section 7 or the DAC glitches, which need the transistor
netlist.
