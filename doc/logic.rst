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
synthesized by Yosys onto sg13g2_stdcell and simulated in the converter as the
kit's transistor netlists of its 102 cells.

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
0     high  low                     DATA and DONE load         10_0000_0000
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

6 Hold race at the stored bits
------------------------------

Stored bit k is clocked at the edge that ends cycle 11 - k, the same edge at
which the decision flip-flop moves DEC on to bit k - 1. The stored bit must
capture DEC before it changes. Both clocks come from identical ICGs on the
pin clock. Each stored-bit ICG drives a single flip-flop, and DCLK drives the
decision flip-flop and its wire, so the stored-bit clock is never the later
one.

The margin is the decision flip-flop's own delay from DCLK to DEC. The figures
below are from a one-off transistor run of ``build/sar_logic.spice`` at the
typical corner (tt, 1.20 V, 25 C, reltol 1e-4), with a kit sg13g2_dfrbpq_1 on
DCLK standing in for the decision flip-flop and a kit inverter and 3 fF on
every output. The deck of that run is kept outside the repository.

=================================================== ===========================
Quantity                                            Value
=================================================== ===========================
DCLK after the stored-bit clock                     17 ps
DEC change after the stored-bit clock               0.26 to 0.29 ns
Stored-bit clock rise time, 20 to 80 %              64 ps
dfrbpq_1 hold requirement at that clock edge        -0.025 ns (typ Liberty)
                                                    -0.015 ns (fast Liberty)
                                                    -0.036 ns (slow Liberty)
=================================================== ===========================

The hold requirement is negative at the kit's three Liberty corners, so any
positive DCLK-to-DEC delay captures the right bit. The decision flip-flop
should still keep that delay above 0.1 ns at the fast corner, to leave room
for wire skew between DCLK and the stored-bit clocks and for mismatch between
the ICGs.

7 Power
-------

The estimate below takes the internal energies of the typical Liberty
(sg13g2_stdcell_typ_1p20V_25C) for every pin event of one steady conversion
of the synthesized netlist in Icarus (input code 682, activity from the
testbench's ``+vcd`` option). Each net adds
1/2 C V^2 per transition, with its fanout pin capacitance, the Liberty wire
load 0_1k and 5 fF on every output. Input transitions are taken as 0.1 ns.
The clock, DEC and PD inputs are charged by their drivers outside the block
and are not counted. The script that adds up the energies was run once and is
not part of the repository.

================================== ===== ============== ========= ============
Group                              Cells Energy a conv. Leakage   Power
================================== ===== ============== ========= ============
Ungated flip-flops                 7     3.16 pJ        3.6 nW    320 nW
ICGs                               12    3.72 pJ        4.7 nW    377 nW
Gated flip-flops                   19    1.44 pJ        9.7 nW    154 nW
Pin gate and pin clock net         1     1.47 pJ        0.1 nW    147 nW
Other combinational cells          63    1.63 pJ        6.8 nW    170 nW
Total                              102   11.42 pJ       24.9 nW   1.17 uW
================================== ===== ============== ========= ============

The budget of the logic is 1.5 uW. The ungated flip-flops and the ICGs take
60 % of the total. The pin clock net alone (twelve ICG and two flip-flop clock
pins, about 75 fF) costs 1.3 pJ a conversion.

The same transistor run as in section 6 gives the figures below. The current
is averaged over the second conversion after a release, with alternating
decisions.

=================================================== ===========================
Quantity (typical corner, schematic)                Value
=================================================== ===========================
Supply current, steady conversion at 1.2 MHz        905 nA (1.09 uW)
Supply current with PD high and CLK running         24 nA
Cells                                               102 (1430 MOS)
ngspice CPU time for one conversion (12 cycles)     144 s (reltol 1e-4)
                                                    123 s (default tolerances)
=================================================== ===========================

8 Build and test
----------------

The steps below are run from the repository root with PDK_ROOT set.

=========================== ===================================================================
Step                        Command
=========================== ===================================================================
Synthesis                   ``yosys -q -c synth/synth.tcl``
SPICE netlist               ``tclsh synth/netlist_spice.tcl build/sar_logic.v build/sar_logic.spice``
Writer tests                ``tclsh synth/netlist_spice.test``
Known-answer test, RTL      ``tests/rtl/run``
Known-answer test, netlist  ``tests/rtl/run build/sar_logic.v``
=========================== ===================================================================

Synthesis fails if the netlist has more than 150 cells or has lost one of the
kit cells that the RTL instantiates. The SPICE writer fails on an unknown
cell, an unconnected pin, an unreadable statement or an assign that would
join two ports or two constants. Constants are driven by sg13g2_tiehi and
sg13g2_tielo.

The known-answer test runs the block around an ideal comparator, whose input
of code n is (n + 0.5)/1024 of VREF and whose DEC follows each DCLK edge by
5 ns. DEC is made unknown through cycles 0 and 1. The groups below are checked,
and the test exits non-zero on any failure.

========= =====================================================================
Group     Check
========= =====================================================================
sweep     all 1024 codes as consecutive conversions, DATA = n at every DONE
sequence  DONE every 12 periods and high for one, 10 LAUNCH pulses in low
          phases and 10 DCLK pulses a conversion, SMP high for one period,
          DATA changes only with DONE
wake      PD at 20 cycles and phases, release at 20 phases (both clock edges
          and 1 ps either side), the first DONE carries the input of that
          conversion, DATA reads 0 until then
known     no output unknown after PD is first asserted from an unknown state
powerdown reset values held, no output and no pin-clock edge while PD is high
========= =====================================================================

9 Known limitations
-------------------

DAC bits that keep their value across an edge can glitch for 0.1 to 0.3 ns
right after it, because DEC, the counter and the stored bits change within
the same few hundred picoseconds. The transistor run of section 6 showed such
pulses on DAC2, DAC3, DAC4, DAC6 and DAC8 with alternating decisions. They end
long before the next launch, so the DAC settles, but each costs some charge
from the DAC drivers.

The known-answer test checks outputs only at the clock level. It cannot see
the hold race of section 6 or the DAC glitches, which need the transistor
netlist.
