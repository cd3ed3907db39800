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
  VCCS (128 MOS, budget 150).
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

The input transistor MIN (lv PMOS, 4 um by 0.5 um, 2 um2 of gate) is the only
device on T. It is a source follower in its own well, biased by XMFB (0.15 um
by 20 um, about 220 nA at typ), and its source F drives the gate of the
thick-oxide transconductor GM (hv NMOS, 0.75 um by 5 um). The drain of GM
reaches the PMOS input diode (19 fingers of 0.15 um by 1 um) through a cut
switch. The diode is mirrored into a base of 16 fingers and four CUR units of
0.5, 1, 2 and 4 fingers, summed into the NMOS bias diode NBDN (5 fingers of
0.3 um by 2 um). NBDN is mirrored at 3/5 of its current into the PMOS bias
diode NBUP (3 fingers), so every starver, one finger of its bias diode,
carries 1/5 of the NBDN current. A deselected CUR unit has its drain pulled
to VDD, so no node floats. Section 4 gives the reasons for the input stage.

The starved stages alternate. An NMOS-starved stage has a falling output at
launch and resets through an unstarved PMOS, a PMOS-starved stage the
reverse, so every reset edge and every rest level goes through an unstarved
device (Design techniques for sub-microwatt analog sensor interfaces in
advanced CMOS technologies, section 3.4.4, Fig. 3.22). The chain has a dummy
stage at each end.

The latch is set by the chain end S and cleared while LAUNCH is low. The VCCS
runs only while LAUNCH is high and the latch is clear. While it is cut, F, the
input drain and NBDN are clamped to VSS and the mirror gate and NBUP to VDD,
so each launch starts from the same state, whatever the idle time before it.
At launch the kick device KS lifts F to about VDD - Vtn until the first stage
has switched, because XMFB alone takes about 100 ns to bring F up.

A buffer pair is a starved inverter loaded by the gate of a thick-oxide NMOS
of 4.5 um by 2 um, and a minimum inverter that restores the edge. Its
starvers (0.3 um and 0.15 um wide, 2 um long) sit at the rails with their
gates tied on, and minimum switches lie between them and the loaded node.
The first cut's long-channel inverter (5 um long) had its channel turning on
under the output node, which threw that node to 2.1 V and -0.8 V at each
edge (design failures, entry 25). A thin-oxide load of 2.5 um by 1 um gave
2.6 ns a pair at typ (the DEL 0 and DEL 15 delays of section 8, which were
taken with it), but its gate leaked about 155 nA in power-down at fast
(entry 26). Each DEL segment has a
transmission-gate bypass. The flip-flop has a slow output stage (0.5 um long)
so that DEC outlasts the hold time of the registers clocked by the same edge.

The input devices of every starved stage are 0.5 um long, so each stage loads
the one before with about 2 fF of gate and the starvers can carry twice the
current for the same delay. The core's schematic carries no wire loads,
because its layout is drawn and extracted (section 8). Each node of the
buffer chain carries an estimated 0.3 fF, and every MOS gives its junction
areas.

4 Input stage
-------------

The input stage must hold three lines of the SNDR budget at once. Its gate
current droops T during the 8.3 us of a conversion (0.1 LSB or 98 uV, about
38 pA on the 3.2 pF top plate, of which the switch and DAC already take 26 uV
at fast), its
gate charge adds to the charge on T (0.15 LSB rms) and to the 48 fF line, and
its own noise and gain set the comparator noise (0.30 LSB). The thin-oxide
NMOS of the first cut (0.15 um by 6 um on T) drooped T by 1.27 LSB at fast.

The gate currents of the kit's devices at the fast corner (ff, 70 C, 1.32 V)
are given in the table below, per um2 of a 1 um by 1 um device.

============================================ ========= ========= ========= =========
Device and bias                              T 0.25 V  T 0.5 V   T 0.75 V  T 1.0 V
============================================ ========= ========= ========= =========
lv NMOS, source, drain and bulk at VSS       2.0 pA    32 pA     209 pA    926 pA
lv PMOS, source, drain and well at VDD       179 pA    64 pA     17 pA     2.5 pA
lv PMOS, source, drain and well at VSS       0.9 pA    1.8 pA    3.4 pA    5.9 pA
hv NMOS or PMOS                              < 1 fA    < 1 fA    < 1 fA    < 1 fA
============================================ ========= ========= ========= =========

A PMOS common-source input with its source at VDD does not serve. It leaks
179 pA/um2 at T = 0.25 V and fast, its current at T = 0.5 V (0.15 um by 6 um)
moves from 40 nA at slow to 382 nA at fast, 9.6 times, against the 4.6 times
of the coarse trim range, and its current falls as T rises, which would
invert the decision. A thick-oxide NMOS on T does not leak, but at T = 0.5 V
it sits in weak inversion and its current moves 123 times across the
corners.

The input is therefore a source follower. MIN, a thin-oxide PMOS in its own
well, has its gate on T and its source and well on F. Between decisions F is
held at VSS, so MIN is in depletion and leaks at most 6 pA/um2. During a
decision F sits about 0.32 V above T and MIN leaks 1 to 4 pA for its 2 um2.
F drives GM, a thick-oxide NMOS whose gate current is negligible. The lv PMOS
and hv NMOS thresholds move together across the corners, so the current of
GM at T = 0.5 V stays between 320 and 375 nA (the first-cut input moved from
229 to 599 nA), and its gm/Id referred to T is 6.8 to 7.4 per volt (4.6 to
8.4 before). The area of MIN is set by the charge on T: a depleted PMOS gate
rises from 3.1 to 9.8 fF/um2 over 0 to 1 V, so 2 um2 adds about 2 fF to the
mean capacitance on T and keeps the residual inside its line. GM and the
follower bias are not on T and can be as large as the settling of F allows.

The noise referred to T is the relative current noise of every device after
the input, divided by the gm/Id of the input stage. A starved stage adds a
jitter that falls with the square root of its current over its gm/Id, so the
starvers carry twice the first cut's current, with longer input devices to
keep the delay, and the bias diodes and starvers are 2 um long. The PMOS
mirror keeps its 1 um fingers, because its gate starts each decision at VDD
and a larger gate would lengthen the first stage.

The figures of the input stage are given in the table below. They were
measured on the schematic with ``signoff sim signoff/doudel.toml BENCH
--corner C``.

=================================== ============ ============ ========== ===========================
Figure                              First cut    This core    Budget     Bench, corner
=================================== ============ ============ ========== ===========================
Droop over 8.3 us, worst case       1.27 LSB     0.067 LSB    0.1 LSB    hold, fast
Droop over 8.3 us, worst case       1.27 LSB     0.068 LSB    0.1 LSB    hold, fast, vdd = 1.08 V
Residual charge on T                0.090 LSB    0.106 LSB    0.15 LSB   charge, typ
Mean capacitance of the core on T   9.3 fF       11.3 fF                 charge, typ
Input-referred noise                0.645 LSB    0.560 LSB    0.30 LSB   noise, typ
Input-referred noise                0.721 LSB    0.540 LSB    0.30 LSB   noise, fast
Comparator power                    1.05 uW      1.17 uW      2.0 uW     trim deck at typ, see text
=================================== ============ ============ ========== ===========================

With the comparator the droop is -64.9 uV at T = 0.75 V, of which the switch
and DAC take -25.8 uV, so MIN leaks about 15 pA. The first-cycle rows of the
hold bench are unchanged (0.46 LSB at 0.028 and 0.972 V, 1.0 LSB at the
rails), because they come from the switch. The power figure comes from the
trial deck of the trim bench at typ with the comparator (core, buffer chain
and flip-flop) on its own supply. The charge it draws during the launch at
T = 0.5 V, times VDD, ten launches a conversion and 100 kS/s, is the
power. The same deck gives 1.05 uW for the first-cut core at its code, close
to the 1.08 uW that the sine bench gave for it. The follower bias adds its 220 nA to
every launch, whatever T.

The noise line is not met. What remains is the relative current noise of the
PMOS mirror, the starvers and both bias diodes, divided by an effective
gain of about 6 per volt (2.39 ns/mV over 401 ns of delay at fast). GM sits in
moderate inversion at F = T + 0.32 V, so the input stage cannot give much
more, and halving the rest would take about four times the area and the
current of the mirror, whose gate must slew from VDD at every launch.

5 Trim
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

The spare of the coarse range is read from the nominal delays of
``tcl/trim.tcl`` (90 ns plus 51 ns a pair, scaled by the inverse of the CUR
current), which hold at each corner up to one common factor. At the long end
it is the starved delay of INV 7 and CUR 0 over that of the found code, less
one, and at the short end one less the starved delay of INV 0 and CUR 15 over
that of the found code. Each must be at least 20 %.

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
SMP, LAUNCH, DCLK and the DAC bits come through kit buffers. The charge that
the input follower takes from T at launch therefore stays on T, as in the
converter. A search takes 11 trials and 355 to 541 s of CPU with every core
busy (CI run of 31bfba1). It stops with an error when a run fails, when DEC is neither low
nor high, when a history launch decides wrongly, when a field does not
switch between its ends or when DEL does not reach the next CUR step.

6 Figures
---------

The figures below come from the CI run of 31bfba1, 2026-12-25 14:25 UTC
(``signoff run signoff/doudel.toml``), on the schematic (sg13_lv and
sg13_hv devices with junction areas; the core without wire loads, because
its layout is drawn). The trim codes are written as CUR, INV, DEL.

=============================== =========================== ==================
Figure                          Value                       Bench
=============================== =========================== ==================
Trip-point error after trim     0.85 mV, 3, 3, 1            trim, typ
Trip-point error after trim     0.77 mV, 5, 3, 1            trim, slow
Trip-point error after trim     1.16 mV, 7, 3, 0            trim, fast
Mismatch samples at typ         0.07 to 0.77 mV             trim, 5 samples
Untrimmed error, middle code    46.2, 49.9, 74.3 mV         trim, typ, slow, fast
Input-referred noise (.noise)   0.589, 0.647, 0.568 LSB     noise, typ, slow, fast
=============================== =========================== ==================

On the extracted core, trip_error fails at every corner, because no trim code
reaches 0.5 V.

Every corner trims at INV 3, because the input current moves little across
the corners. The mismatch samples trimmed at CUR 2 to 5 and DEL 0 to 3. In
the CI run before, with the long-channel buffer pairs and ngspice's default
chgtol in the trim decks, the third mismatch sample at typ stopped with
"timestep too small" and the noise bench at slow stopped because its lower
slope launch did not reach the latch in time (design failures, entries 24
and 25).
With the stage wire estimates of 0.5 fF still in the schematic, the same
benches gave 0.07, 0.54 and 0.38 mV at codes 8, 3, 0, 12, 3, 1 and 13, 3, 5,
coarse spares of 117 and 53 % at typ, 139 and 48 % at slow and 145 and 47 %
at fast, and 0.560 and 0.540 LSB of noise (``signoff sim`` of each bench).

The noise figure is an estimate from .noise, because ngspice has no periodic
noise analysis. The bench finds the corner's trim code, measures the delay
slope from two launches, holds the stages of each polarity in
mid-transition, and refers the noise of every device to T through the
delay: the bias network (input stage, both mirrors, NBUP and NBDN)
integrated from 10 Hz to fclk, each starved stage's own devices up to
1/(2 tau) of its own delay. The latch, the buffer chain and the flip-flop are
left out, because T does not move their edges. With the stage wire
estimates still in the schematic, at fast the PMOS mirror into
NBDN gives 0.350 LSB, the starved stages 0.315, NBUP 0.173, NBDN 0.147 and
the input stage 0.135 (MIN 0.085, its bias 0.026, GM with its switch 0.101),
0.540 LSB in all with a flicker share of 31 % and a slope of 2.39 ns/mV. At
typ the mirror gives 0.367, the stages 0.327, NBUP 0.175, NBDN 0.155 and the
input stage 0.132 LSB, 0.560 LSB in all with a flicker share of 33 %. In the
CI run of 31bfba1, without them, the groups at typ were mirror 0.379, stages
0.351, NBUP 0.189, NBDN 0.165 and input stage 0.132 LSB, and at slow mirror
0.417, stages 0.390, NBUP 0.196, NBDN 0.178 and input stage 0.151 LSB, as in
the CI run of f497ed5. The
stretch line of the specification is 0.3 LSB, which is not met.

7 Notes
-------

The latch stops S near the inverter threshold once the VCCS is cut, so when
LAUNCH falls the latch output rises at once and D falls about 2 ns after R at
typ with DEL = 1. The flip-flop samples D within about 1 ns of DCLK rising,
so the hold margin is about 1 ns at typ. These times were read with the first
cut's buffer pairs and have not been read again with the redrawn ones, nor at
the fast corner with DEL = 0.

8 Layout of the core
--------------------

The core is drawn by ``layout/comparator_core.tcl``, a Magic script that
places the kit's MOS generator cells (``sg13g2::sg13_lv_nmos``,
``sg13g2::sg13_lv_pmos`` and, for XMGM, ``sg13g2::sg13_hv_nmos``) in
hand-placed rows and computes straight wires between them. ``make layout``
runs it in batch and writes ``build/layout/comparator_core.gds``. The sizes
are those of the schematic and sit in variables at the top of the script,
with the current source and the latch in their own parts of it.

.. image:: comparator_core.png

8.1 Floorplan
~~~~~~~~~~~~~

The cell has five rows. PMOS rows sit in an n-well under a VDD rail and NMOS
rows over or under a VSS rail. Each rail covers a continuous tie strip, an
n-tap in the well and a p-tap in the substrate. The follower row at the
bottom holds XMIN alone, in an n-well of its own whose tie strip and rail are
on F. The two chain rows face each other across one shared channel, where
the switch gates of each stage are joined by a straight Metal1 line and
every stage output is wired. The other rows have a channel on each side, for
sources and drains on the rail side and for gates on the other. Pins reach
Metal3 trunks by straight Metal2 stubs, and a Metal4 column joins the trunks
of a net that uses more than one channel. VDD and VSS are fed by Metal2
columns at the left edge, where the ports VDD and VSS are labelled.

The select nodes M0 and M1 run along the segments that they bypass. To keep
them clear of the stage nodes in the shared channel, their trunks are drawn
on Metal5 over their tracks, with a via stack on short Metal3 and Metal4
pads beside each pin. The pads are moved along the track where a Metal4
column passes. XTC0 is placed before XTC1, so M1 ends two slots before the
end of its segment and C20 meets XTC1 at XS20. S stays on Metal3, because
with S on Metal5 as well the operating point of the delay bench did not
converge at slow.

The rows contain the devices below.

=============== ==============================================================
Row             Devices
=============== ==============================================================
Chain, PMOS     the PMOS of XSD0 to XSD1, the PMOS of the select gates, the
                latch PMOS, XILQ, XIOUT, XGEN and XIEN
Chain, NMOS     the NMOS of the same, each latch NMOS under the PMOS with the
                same gate, and XMKS in the free starver slot of XS02, next to
                C01
Source, PMOS    XMFB, XMFS, XMPD, XMU0 to XMU4 and dummies, XMPU, XMCLA,
                XMCLP, XMH1 to XMH4, the PMOS of XII0 to XII2
Source, NMOS    XMCLF, XMGM, XMCLD, XMSW, XMND, XMNU and dummies, XMCLN,
                XMK1 to XMK4, the NMOS of XII0 to XII2
Follower        XMIN
=============== ==============================================================

The follower devices are grouped at the left end of the source rows, under
XMKS, with XMIN under XMGM, so F carries 8.8 fF of wiring and does not run
beside NBDN or NBUP. XMGM keeps 2 um from the thin devices on each side,
because Magic grows the thick-oxide marker around it when it writes the GDS
and the marker must not cross another device.

8.2 Matching
~~~~~~~~~~~~

The starved chain is one row at a pitch of 4.77 um, every stage in the same
orientation, with its switch or unstarved device at the left of the slot and
its starver at the right. XSD0 and XSD1 are its dummy stages. The select
gates use the free starver slots next to the nodes that they pass (an NMOS
under each PMOS-starved stage, a PMOS over each NMOS-starved one), so the
starvers of one polarity all see the same neighbours.

The PMOS mirror is built from units of two fingers that share a drain, 0.15
by 1 um each. It follows the pattern below, where A is XMPD, B is XMU0, C1 to
C4 are XMU1 to XMU4 and D is a dummy with its gate on VDD. A1 is the single
odd finger of XMPD. The NMOS bias pair is built from units of two fingers of
0.3 by 2 um, N for XMND and U for XMNU (N1 and U1 their single fingers), with
a dummy on VSS at each end.

============ ====================================================
Bank         Pattern, left to right
============ ====================================================
PMOS mirror  D A B A B C4 A B A B A1 C2 C3 C1 A B A B A C4 B A B A D
NMOS bias    D N U N1 U1 N D
============ ====================================================

The layout holds 152 generator cells. After parallel fingers are merged and
the shorted dummies dropped, LVS compares the 128 MOS of the schematic.

8.3 Layout figures
~~~~~~~~~~~~~~~~~~

The script prints the figures below from its own placement (``make
layout``). The rules themselves are checked by the kit's KLayout deck in the
sign-off run.

=================================================== ====================
Figure                                              Value
=================================================== ====================
Cell size                                           131.62 by 44.62 um
Largest distance from N+ outside a well to a tie    1.60 um
Least space beside Metal1 wider than 0.3 um         0.480 um (rails)
Least space beside Metal2 to Metal5 wider than 0.39 0.500 um (power columns)
=================================================== ====================

8.4 Sign-off
~~~~~~~~~~~~

``signoff run signoff/comparator_core.toml -j 2`` finds no violation in the
kit's KLayout deck, matches the 128 devices and 12 ports of the schematic,
and extracts 575 fF of wiring capacitance (no resistance). The cell's area is
5873 um2.

The configuration has one row of its own, on the core alone. The bench
``benches/core_delay.sp`` holds T at 0.5 V through the source resistance on
3.2 pF of cap_cmim, launches through a kit buffer at the middle code (CUR 8,
INV 4) and loads the core with the buffer chain at DEL 8 and a flip-flop.
The delay must let the coarse trim, with its 20 % spare at each end, reach
the window that DEL leaves in half a period. Taking the starved delay as
pairs over current, the longest coarse code is 1.786 times the middle one
and the shortest 0.243 times. With the buffer chain's delay at DEL 0 and 15
from the same bench, the tightest bounds over the corners were
(416.7 - 30.3) / (1.786 / 1.2) = 260 ns and
(416.7 - 1.92) / (0.243 x 1.2) = 1420 ns with the first cut's buffer pairs,
and the row keeps them. With the redrawn pairs (DEL 15 at 36.15 ns at fast,
DEL 0 at 0.86 ns at slow) the same reckoning gives 256 and 1426 ns, so the
row lies inside.

The extracted delays below come from the ``signoff run
signoff/comparator_core.toml`` of the CI run of f497ed5 on the extracted
layout, as do the buffer chain's delays at DEL 0 and 15, which are those of
the redrawn pairs on the chain's schematic. The schematic delays come from
``signoff sim signoff/comparator_core.toml core_delay --corner CORNER
--schematic``, on the schematic, which carries no wire loads; they were run
before the pairs were redrawn, which load the core's output as before.

======= ================ ================ =============== ===============
Corner  Extracted (ns)   Schematic (ns)   DEL 0 (ns)      DEL 15 (ns)
======= ================ ================ =============== ===============
typ     1129.8           518.5            0.48            40.15
slow    1274.9           515.4            0.86            58.52
fast    1174.9           597.8            0.32            36.15
======= ================ ================ =============== ===============

The row is met at every corner on the extracted core, with 145 ns to spare
at slow. The drawn core is still 2.0 to 2.5 times slower than its schematic,
because each stage node carries 2.1 to 3.7 fF of wiring (C01 to C20) and the
select nodes 3.6 to 10.3 fF (C20 3.6, M0 8.0, S 8.0 and M1 10.3 fF), against
the 0.5 fF that the schematic assumed. The trim codes of section 5
were found on the schematic with the wire-load estimates and do not hold for
the extracted core.

8.5 Planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/swapped_select_enable.patch`` swaps the enables of the
select gate XTB1 in the layout script, a slip between two neighbouring lines
of its table. The sign-off run plants it, rebuilds the layout with ``make
layout`` and finds it by LVS.
