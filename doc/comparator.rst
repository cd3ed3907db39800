.. ==============================================================================
.. comparator.rst -- time-domain comparator datasheet
.. ==============================================================================

comparator
==========

1 Design
--------

The comparator of doudel turns the top-plate voltage T into a delay and
decides with a flip-flop whether that delay is shorter than half a clock
period. It is a voltage-controlled delay line after the one in Design
techniques for sub-microwatt analog sensor interfaces in advanced CMOS
technologies, section 3.4.4. It is made of three leaf cells, instantiated
together by ``spice/comparator.spice``:

- comparator_core: a voltage-controlled current source (VCCS) whose single
  input transistor sits on T, a current-starved inverter chain of INV-coded
  length biased from it, and a static latch that ends the chain and cuts the
  VCCS (123 MOS, budget 150).
- buffer_chain: a DEL-coded number of buffer pairs after the latch, the fine
  trim (104 MOS).
- decision_ff: a master-slave flip-flop that samples the delayed edge on the
  rising edge of DCLK (24 MOS).

LAUNCH rises at the falling clock edge F of a cycle that tests a bit. The
VCCS starts, the starved chain switches stage after stage and the latch sets.
The latch output goes through the buffer chain to the flip-flop, which DCLK
clocks at the next rising edge R, half a period after F. LAUNCH falls at the
same R, which clears the latch and resets the chain through unstarved
devices. Current flows only from F until the latch sets, so the comparator
draws nothing between decisions and needs no wake-up time after power-down.

A higher T gives more current and a shorter delay. The edge then reaches the
flip-flop before DCLK and DEC = 1. DEC = 1 therefore means that T is above the
trip point. In sar_logic a decided bit keeps the value of DEC, and DAC[k] = 1
takes bottom plate k to 0 V (``dac_driver`` gives B[k] = VREF only for
DAC[k] = 0), which lowers T. A bit whose trial left T above the trip point is
thus kept, which is the sense the successive approximation needs.

2 Ports
-------

The comparator has the ports below. Every logic input is full swing on VDD.

============ ========= ==============================================================
Port         Direction Function
============ ========= ==============================================================
T            analog in top plate of the DAC, 0.25 to 0.75 V during a conversion
LAUNCH       in        high from F to R in each cycle that tests a bit
DCLK         in        decision clock, rising at the R that ends each launch
CUR[3:0]     in        VCCS current, static
INV[2:0]     in        starved chain length, static
DEL[3:0]     in        buffer chain length, static
DEC          out       decision, valid after each rising DCLK edge
VDD, VSS     supply    1.08 to 1.32 V
============ ========= ==============================================================

3 Structure and sizes
---------------------

The input transistor MIN (NMOS, 0.15 um by 6 um, 0.9 um2 of gate) is the only
device on T, so the nonlinear gate charge that enters the conversion is that
of one small gate. Its drain reaches the PMOS input diode (19 fingers of
0.15 um by 1 um) through a cut switch. The diode is mirrored into a base of
16 fingers and four CUR units of 0.5, 1, 2 and 4 fingers, summed into the
NMOS bias diode NBDN (10 fingers of 0.3 um by 1 um). NBDN is mirrored at half
the current into the PMOS bias diode NBUP (5 fingers). Every starver is one
finger of its bias diode. A deselected CUR unit has its drain pulled to VDD,
so no node floats.

The starved stages alternate. An NMOS-starved stage has a falling output at
launch and resets through an unstarved PMOS, a PMOS-starved stage the
reverse, so every reset edge and every rest level goes through an unstarved
device (Design techniques for sub-microwatt analog sensor interfaces in
advanced CMOS technologies, section 3.4.4, Fig. 3.22). The chain has a dummy
stage at each end.

The latch is set by the chain end S and cleared while LAUNCH is low. The VCCS
runs only while LAUNCH is high and the latch is clear. While it is cut, the
input drain and NBDN are clamped to VSS and the mirror gate and NBUP to VDD,
so each launch starts from the same state, whatever the idle time before it.

A buffer pair is a long-channel inverter (0.3 um and 0.15 um wide, 5 um long)
and a minimum inverter that restores the edge. Each DEL segment has a
transmission-gate bypass. The flip-flop has a slow output stage (0.5 um long)
so that DEC outlasts the hold time of the registers clocked by the same edge.

The core's schematic carries no wire loads, because its layout is drawn and
extracted (section 7). Each node of the buffer chain carries an estimated
0.3 fF, and every MOS gives its junction areas.

4 Trim
------

The trim codes set the delay as in the table below. The starved delay scales
with the number of pairs and with the inverse of the VCCS current, the
buffer delay with DEL alone.

===== ============================================================ ================
Code  Effect                                                       Range
===== ============================================================ ================
INV   starved pairs = 2 + INV0 + 2 INV1 + 5 INV2                   2 to 10 pairs
CUR   current = base x (1 + (CUR0/2 + CUR1 + 2 CUR2 + 4 CUR3)/16)  1 to 1.47 x base
DEL   buffer pairs = DEL0 + 2 DEL1 + 4 DEL2 + 8 DEL3               0 to 15 pairs
===== ============================================================ ================

One CUR step of 1/32 changes the starved delay by at most 3.1 %. DEL must
bridge a CUR step, and the trim search stops with an error where the whole
DEL range does not reach the next CUR step.

The trim search (``tcl/trim.tcl``, ``trim::search``) takes one field at a
time, because each field alone is monotone in delay at every corner while no
single order of all 2048 codes is. It first bisects INV at the fastest CUR
and DEL = 0 for the longest chain that still decides 1 at T = vtrim, then CUR
at that INV, then DEL. The result is the slowest code that decides 1, whose
trip point lies less than one DEL step below vtrim. Each trial is a
transient at the converter's cadence, as in a conversion: sample_switch
samples the trial level onto the DAC array through the 1 kOhm source, and
after SMP falls T floats while dac_driver steps bits 9 and 8 to place it
about 0.25 V above and below the trial level for two history launches, which
must decide 1 and 0, and then back at the trial level for the trial launch.
SMP, LAUNCH, DCLK and the DAC bits come through kit buffers. The input
device's channel charge at launch therefore stays on T, as in the converter,
and lowers the trip point by about 0.3 mV against T held by the source. A
search takes 12 to 14 trials and 200 to 240 s of CPU. It stops with an error when a run fails, when DEC is neither low
nor high, when a history launch decides wrongly, when a field does not
switch between its ends or when DEL does not reach the next CUR step.

5 Figures
---------

The figures below were measured on the schematic (sg13_lv, estimated wire
loads) in the CI run of the README (section 2), ``signoff run
signoff/doudel.toml``, which runs the trim bench at each corner and its five
mismatch samples at typ. The trim codes are written as CUR, INV, DEL.

=============================== =================== =========================================
Figure                          Value               Bench
=============================== =================== =========================================
Trip-point error after trim     0.85 mV, 15, 5, 1   trim, typ
Trip-point error after trim     0.07 mV, 15, 2, 0   trim, slow
Trip-point error after trim     0.85 mV, 10, 7, 1   trim, fast
Untrimmed error, middle code    17.6, 84.1, 42.0 mV trim, typ, slow, fast
Trip-point error, mismatch      0.15 to 0.54 mV     trim, typ, five samples
Untrimmed error, mismatch       4.0 to 35.9 mV      trim, typ, five samples
Input-referred noise (.noise)   0.645, 0.721 LSB    noise, typ and fast (slow stopped)
=============================== =================== =========================================

A trim search took 12 to 14 trials and 206 to 272 s of CPU with every core
busy. The mismatch samples chose CUR from 2 to 15, INV from 3 to 5 and DEL
from 2 to 4.

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The bench finds the corner's trim code, measures the delay
slope from two launches, holds the stages of each polarity in
mid-transition, and refers the noise of every device to T through the
delay: the bias network (input device, both mirrors, NBUP and NBDN)
integrated from 10 Hz to fclk, each starved stage's own devices up to
1/(2 tau) of its own delay. The latch, the buffer chain and the flip-flop are
left out, because T does not move their edges. At typ the starved stages
give 0.451 LSB, the PMOS mirror into NBDN 0.369, NBUP 0.195, NBDN 0.173 and
the input device 0.095 LSB, 0.645 LSB in all with a flicker share of 31 %.
The stretch line of the specification is 0.3 LSB, which is not met. At slow
the bench stopped: its lower slope launch at vtrim did not reach the latch
before LAUNCH fell.

6 Notes
-------

The latch stops S near the inverter threshold once the VCCS is cut, so when
LAUNCH falls the latch output rises at once and D falls about 2 ns after R at
typ with DEL = 1. The flip-flop samples D within about 1 ns of DCLK rising,
so the hold margin is about 1 ns at typ. It has not been measured at the fast
corner with DEL = 0.

7 Layout of the core
--------------------

The core is drawn by ``layout/comparator_core.tcl``, a Magic script that
places the kit's MOS generator cells (``sg13g2::sg13_lv_nmos`` and
``sg13g2::sg13_lv_pmos``) in hand-placed rows and computes straight wires
between them. ``make layout`` runs it in batch and writes
``build/layout/comparator_core.gds``. The sizes are those of the schematic
and sit in variables at the top of the script, with the current source and
the latch in their own parts of it.

.. image:: comparator_core.png

7.1 Floorplan
~~~~~~~~~~~~~

The cell has four rows, PMOS rows in an n-well under a VDD rail and NMOS
rows over or under a VSS rail. Each rail covers a continuous tie strip, an
n-tap in the well and a p-tap in the substrate. The two chain rows face
each other across one shared channel, where the switch gates of each stage
are joined by a straight Metal1 line and every stage output is wired. The
other rows have a channel on each side, for sources and drains on the rail
side and for gates on the other. Pins reach Metal3 trunks by straight
Metal2 stubs, and a Metal4 column joins the trunks of a net that uses more
than one channel. VDD and VSS are fed by Metal2 columns at the left edge,
where the ports VDD and VSS are labelled.

The rows contain the devices below.

=============== ==============================================================
Row             Devices
=============== ==============================================================
Chain, PMOS     the PMOS of XSD0 to XSD1, the PMOS of the select gates, the
                latch PMOS, XILQ, XIOUT, XGEN and XIEN
Chain, NMOS     the NMOS of the same, each latch NMOS under the PMOS with the
                same gate
Source, PMOS    XMPD, XMU0 to XMU4 and dummies, XMPU, XMCLA, XMCLP, XMH1 to
                XMH4, the PMOS of XII0 to XII2
Source, NMOS    XMIN, XMND, XMNU and dummies, XMSW, XMCLD, XMCLN, XMK1 to
                XMK4, the NMOS of XII0 to XII2
=============== ==============================================================

7.2 Matching
~~~~~~~~~~~~

The starved chain is one row at a pitch of 3.4 um, every stage in the same
orientation, with its switch or unstarved device at the left of the slot and
its starver at the right. XSD0 and XSD1 are its dummy stages. The select
gates use the free starver slots next to the nodes that they pass (an NMOS
under each PMOS-starved stage, a PMOS over each NMOS-starved one), so the
starvers of one polarity all see the same neighbours.

The PMOS mirror is built from units of two fingers that share a drain, 0.15
by 1 um each. It follows the pattern below, where A is XMPD, B is XMU0, C1 to
C4 are XMU1 to XMU4 and D is a dummy with its gate on VDD; A1 is the single
odd finger of XMPD. The NMOS bias pair is built from units of two fingers of
0.3 by 1 um, N for XMND and U for XMNU (U1 its single finger), with a dummy
on VSS at each end.

============ ====================================================
Bank         Pattern, left to right
============ ====================================================
PMOS mirror  D A B A B C4 A B A B A1 C2 C3 C1 A B A B A C4 B A B A D
NMOS bias    D N U N N U1 N U N D
============ ====================================================

The layout holds 150 generator cells. After parallel fingers are merged and
the shorted dummies dropped, LVS compares the 123 MOS of the schematic.

7.3 Layout figures
~~~~~~~~~~~~~~~~~~

The script prints the figures below from its own placement (``make
layout``). The rules themselves are checked by the kit's KLayout deck in the
sign-off run.

=================================================== ====================
Figure                                              Value
=================================================== ====================
Cell size                                           109.03 by 33.98 um
Largest distance from N+ outside a well to a tie    1.60 um
Least space beside Metal1 wider than 0.3 um         0.410 um (rails)
Least space beside Metal2 to Metal5 wider than 0.39 0.500 um (power columns)
=================================================== ====================

7.4 Sign-off
~~~~~~~~~~~~

``signoff run signoff/comparator_core.toml -j 2`` finds no violation in the
kit's KLayout deck, matches the 123 devices and 12 ports of the schematic,
and extracts 475 fF of wiring capacitance (no resistance). The cell's area is
3705 um2.

The configuration has one row of its own, on the core alone. The bench
``benches/core_delay.sp`` holds T at 0.5 V through the source resistance on
3.2 pF of cap_cmim, launches through a kit buffer at the middle code (CUR 8,
INV 4) and loads the core with the buffer chain at DEL 8 and a flip-flop.
The delay must let the coarse trim, with its 20 % spare at each end, reach
the window that DEL leaves in half a period. Taking the starved delay as
pairs over current, the longest coarse code is 1.786 times the middle one
and the shortest 0.243 times. With the buffer chain's delay at DEL 0 and 15
from the same bench, the tightest bounds over the corners are
(416.7 - 30.3) / (1.786 / 1.2) = 260 ns and
(416.7 - 1.92) / (0.243 x 1.2) = 1420 ns.

The delays below come from ``signoff run`` on the extracted layout and from
``signoff sim signoff/comparator_core.toml core_delay --corner CORNER
--schematic`` on the schematic, which carries no wire loads.

======= ================ ================ =============== ===============
Corner  Extracted (ns)   Schematic (ns)   DEL 0 (ns)      DEL 15 (ns)
======= ================ ================ =============== ===============
typ     1229.6           343.4            1.08            34.58
slow    2072.8           540.5            1.92            43.85
fast    886.7            263.8            0.71            30.28
======= ================ ================ =============== ===============

The row is missed at slow. The drawn chain is 3.6 times slower than its
schematic at typ, because a stage node carries 2.2 to 2.6 fF of wiring
against the 0.5 fF that the schematic assumed, and the select nodes, which
run along the segments that they bypass, carry 4 to 14 fF (C04, M0, M1, C20
and S). The trim codes of section 5 were found on the schematic with the
wire-load estimates and do not hold for the extracted core.

7.5 Planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/swapped_select_enable.patch`` swaps the enables of the
select gate XTB1 in the layout script, a slip between two neighbouring lines
of its table. The sign-off run plants it, rebuilds the layout with ``make
layout`` and finds it by LVS.
