.. ==============================================================================
.. failures.rst -- design failures met while building doudel
.. ==============================================================================

=========================
doudel design failures
=========================

Each entry gives what failed, its cause and the fix. Entries whose fix is
still open say so, and their figures stand in ``signoff/pending``.

1 DAC bridge of exactly one unit
================================

The weights bench showed 0.13 LSB of DNL at every 32-code step. About 14 fF of
wire and reset-switch junction on the bridge node X load the LSB array, so a
bridge of one unit makes bit 4 smaller than half of bit 5. The generator now
enlarges the bridge by the estimated X load over the 31 LSB units (an 8.12 um
square instead of 8.1 um), and the step error fell to 0.014 LSB.

2 Gate current of the comparator input on T
===========================================

With the comparator core loading T, the hold bench at the fast corner drooped
1.27 LSB over 8.3 us against a budget of 0.1 LSB. The switch and DAC alone
droop 0.038 LSB. The rest is the gate current of the thin-oxide input
transistor, about 0.43 nA at T = 0.75 V (ff, 70 C). A stand-in capacitor had
hidden it in the first version of the bench. The fix is open (section 3 of the
comparator datasheet lists the options).

3 Leakage of the sampling switch in the first cycle
====================================================

Before the MSB decision T still equals the input. With T near 0 V the inner
NMOS of the switch leaks from the VREF clamp into T, and near 1 V the inner
PMOS and the comparator gate leak, so T moves 0.46 to 0.58 LSB in that cycle at
the ends of the -0.5 dBFS sine. A longer channel does not help, because the
kit's lv NMOS leaks more at 0.3 to 1 um than at 0.13 um. The fix is open.

4 Icarus test blind to a DONE only on changed codes
===================================================

The known-answer sweep never repeated a code, so logic that raised DONE only
when DATA changed passed it, and a missing DONE only ran into the watchdog. A
group of repeated codes (0, 512 and 1023 five times each) and a 15-cycle DONE
time-out were added, and the mutant is now caught.

5 Timestep too small in the converter's second decision
=======================================================

The first converter run at the typical corner stopped with "timestep too
small" about 150 ns into the launch of bit 8. Adding a 1 TOhm shunt to every
node (``rshunt``) let the same deck run through, which pointed at a node with no
DC path once the chain has switched. The cause was the drains of the
deselected CUR units: with their switch open nothing held them, and they
drifted between the rails. Each unit now has a minimum PMOS that holds its
drain at VDD while it is deselected, and the shunt was taken out.

With that fixed, the converter decks still stopped the same way at the first
comparator decision after release (about 4.9 us at the typical corner) when
the longest time step was 10 or 20 ns. Runs of the comparator alone (the trim
deck, outside the benches) placed the stop where the latch output enters the buffer
chain: with the chain's input tied low the deck ran through at 10 ns, and with
the 5 um slow devices of the DEL pairs shortened to 1 um it ran through at
20 ns. Shunts of 1 TOhm or 1 GOhm, gmin of 1e-10, itl4 = 100, maxord = 2,
sparse instead of KLU, tighter vntol and abstol, and trapezoidal integration
did not help the converter deck; 1 um DEL devices loaded by cap_cmim did not
either. The converter decks now limit the step to 2 ns, as the trim decks
do, and repeat a run that still stops once with a looser abstol (failure
10). The cause in the models is not found.

6 CUR steps wider than the DEL range
====================================

The first VCCS mirror had CUR units of 1/16 to 1/2 of the base current. At
the long end of the chain one CUR step changed the starved delay by more than
the whole DEL range, so for some corners no DEL code reached the next CUR
step and the trip point after trim could sit a step's worth away from 0.5 V.
The units are now 1/32 to 1/4 of the base (the half unit is one finger at
double length), the input diode has 19 fingers so that the base mirrors
16/19 of the input current, and the chain was shortened to 2 fixed pairs and
segments of 1, 2 and 5. One CUR step is now at most 3.1 % of the delay,
less than half the DEL range at every corner (comparator datasheet,
section 4). The trim search stops with an error if DEL does not reach the
next CUR step.

7 No single monotone order of the trim codes
=============================================

The first trim search bisected one order of all 2048 codes, sorted by the
delay that the code weights predict. Between corners the real delays of INV,
CUR and DEL do not scale alike, so neighbouring codes in that order swapped,
the decisions along it were not monotone, and the bisection could stop on
the wrong side of the trip point. Each field alone is monotone at every
corner, so the search now bisects INV, then CUR, then DEL, one field at a
time (comparator datasheet, section 4). The tcltest cases of
``tests/trim.test`` check that each field's order is monotone in the nominal
delay and that the search finds the code of a scan of every field over 166
fake delay budgets.

8 A 0.2 ns longest step made the converter crawl
=================================================

Limiting the longest step of the converter decks to 0.2 ns, as a first
answer to failure 5, made ngspice take steps of that length through the
idle stretches of the 10-conversion sine, and the run was stopped long before
its end. The 2 ns limit of failure 5 is the compromise.

9 Operating point lost at slow with mismatch
============================================

Two of the five mismatch samples of the trim bench at the slow corner stopped
in the second trial (CUR = 15, INV = 7, DEL = 0) before the first time step:
gmin and source stepping failed, ngspice gave up with every node nan, and the
repeat with a shorter step failed the same way. The same deck with ``.option
noopiter``, which starts from gmin stepping instead of a plain Newton run,
found the operating point and decided as expected (a run of the failing deck
outside the benches). Every trial deck now sets noopiter, and none is
repeated.

10 Runs stopped on the VREF node
================================

At a 2 ns step the slow sine stopped at 36.5 us and the fast static run at
10.0 us with "timestep too small", both naming the VREF node; a 14 us
converter deck at reltol 1e-3 stopped the same way at 9.6 us. VREF reaches
the macro through the bench's 10 Ohm and carries only the junctions of the
ten driver PMOS and the switch clamps, so its time constant is far below a
picosecond, and the 10 Ohm make Newton's check of the source current
(abstol 1e-12 A by default) far stricter than its check of the node voltage.
A 20 fF wire load on VREF and the solver options of failure 5 did not cure
it. With abstol = 1e-10 A the slow static deck, cut at 14 us, ran past the
12.9 us where it had stopped (one run outside the benches). A first repeat at a 1 ns
step was given up, because it doubles the time points of a run that already
takes an hour or more. The converter benches now repeat such a run once at 2 ns with abstol
= 1e-10 A, a tolerance far below the microamperes of the supplies that the
power figures average. The slow wake run, which had stopped on the PD pin at
41.7 us, went through when repeated so; the repeat of the slow static run
still stopped on VREF, at 20.0 us. The slow static deck cut at 22 us, with the default
abstol and a cap_cmim of 11 um by 11 um (about 0.18 pF) or of 36 um by 36 um
(about 2 pF) from VREF to ground, ran through in both cases (two runs by
hand, 12.5 min of CPU each). VREF is now decoupled on the macro by a
cap_cmim of 36 um by 36 um (1.95 pF) in dac_driver, and the repeat with a
looser abstol is gone: a converter run that stops is a failed run.

11 Converter runs longer than the plan
======================================

At the typical corner the 10-conversion sine run took longer than the
bench's first 60-minute time-out, and so did the static and wake runs, with
up to 13 runs sharing the machine's 8 cores. With the 2 ns step a 14 us
converter deck (one conversion after release) took 669 s of analysis by
itself (a run outside the benches of the sine deck cut at 14 us). The deck holds 1716
MOS, 1430 of them in the control's kit cells, and the 2 ns step alone means
7000 time points in 14 us. The control now runs in the converter benches as
its cell netlist in Icarus through d_cosim, with cell delays from the kit's
Liberty, and only its boundary cells stay at transistor level. The CPU
figures stand in the README's CPU table.

12 Sine and static benches stopped after their figures
======================================================

The first typical sine and static runs to reach their end printed the codes,
code error and power, then stopped with "missing value to go with key": the
loop over the printed codes used the name ``code``, which also held the trim
code, so printing the trim code failed and signoff took no figure. The loop
variable is now ``value``; the tail of the sine bench was run again outside the benches
on the saved waveforms of that run and printed every figure.

13 Boundary cells held at mid-rail by the co-simulated control
==============================================================

The first co-simulated converter deck drew 13.4 uA from the control's supply
in power-down and in most of the first conversion (one conversion at typ,
run outside the benches). The dac_bridge of DAC0 sat at its undefined level, half the
supply, so its output inverter conducted from rail to rail. d_cosim starts
every output at 0 and reports each later change, but the changes that the
cell models make while they settle from unknown at time 0 did not reach
ngspice, so DAC0 stayed unknown until it first changed, 11.7 us into the run.
The wrapper ``cosim/sar_cosim.v`` now turns every output into a known level
that is 0 in reset (SMP and DAC9 leave inverted), so nothing has to change at
time 0. The same deck then drew about 0.1 uA from that supply.

14 Transistor control power run at a 1 ns step
==============================================

The first transistor run of the control for the sine bench's power took
419 s of CPU for one conversion after release (one conversion at typ, run
outside the benches), with about 460 time points in every half cycle, also in power-down.
Its ``.tran 1n`` print step is also ngspice's default longest step. With a
print step of 100 ns the same run took 185 s and gave the control's power
within 0.03 % (1.0894 against 1.0890 uW).

15 Timestep too small on a static trim pin
==========================================

The first co-simulated sine run at typ stopped at 57.5 us with "timestep too
small" on DEL3, a static pin driven through 1 kOhm with 10 fF of wiring, while
the chain's reset edge crossed the DEL3 buffer pair. The same deck cut at
60 us stopped at the same time again, and ran through with 100 fF on each
trim pin or with a 1.5 ns longest step (three runs outside the benches). The pin's
10 ps time constant is far below anything else in the deck, and 10 fF is
also short of the wire from a microcontroller's register to the macro. The
converter benches now give every trim pin and PD 100 fF of wiring (about
500 um of Metal2).

16 Co-simulated codes that depend on the time step
==================================================

The co-simulation check (``make cosim-check``) converted 0.314 and 0.707 V
with the control in Icarus at a 2 ns and a 1 ns longest step and as kit
transistors at 2 ns. At typ the transistor control and the 1 ns run gave 320
and 727, and the 2 ns run 319 and 726. At slow the 2 ns run gave 768 and 896
and the 1 ns run 319 and 725. In the slow 2 ns run stored[9] took the new
DEC at R3 instead of bit 9: the adc_bridge passes an input change at the
next time point after its crossing, so CLK and DEC can reach Icarus together
when one step spans both. The converter benches now run at a 1 ns longest
step, and d_cosim's output delay equals that step, so no output change is
later than one step after its Icarus event.

17 Timestep too small behind d_cosim
====================================

Co-simulated converter runs stopped with "timestep too small" at steps of
1.25e-21 or 2.5e-21 s, a millionth of a picosecond times the longest step:
the typical sine at 57.5 us on DEL3 and at 28.3 us on VREF with a 2 ns step,
at 4.89 us on VREF with a 1 ns step, and the slow sine at 4.87 us with the
cause unrecorded. d_cosim shows an output change its delay after the Icarus
event, counted from the end of the step that carried the event, so with a
delay equal to the longest step (its default of 1 ns, or the step itself) an
output could fall due a rounding error after the present time, and the
dac_bridge behind it asked for a step of that size. With the delay at twice
the longest step, the typical, slow and fast sine decks ran through (three
signoff sim runs), but in the CI run the slow wake deck still stopped at
27.5 us with the same step size, naming INV2. With chgtol at 1e-15 C
(entry 18) the slow wake deck ran through (``signoff sim`` of the wake bench
at slow), but the first cut of the switched supply met the same stop in the
typical sine run (entry 23), so the cause is still open. The dac_bridges also switch in 200 ps instead of 50 ps,
about the edge of a kit gate; the typical deck cut at 8 us ran through with
that change alone.

18 One wrong decision in the fast sine run
==========================================

The co-simulated sine run at the fast corner (code 10, 7, 1) read 943 for a
sample at 0.929 V whose neighbours fit 953 to 956, a code error of 9.98 LSB
against 3 LSB (``signoff sim`` of the sine bench at fast). The code is that of
bit 4 decided 0 and every later bit 1, so one decision or one stored bit was
wrong with T about 12 mV above the trip point. The static run at fast read
255 for 0.436 V in the same way.

A run of the first four static inputs at fast with the decision flip-flop's
nodes saved showed DEC falling from 1 to 0 about 90 ns before the clock
edge, with DCLK low: the slave node S of the flip-flop went from 0 to 1.0 V
in one 0.14 ns step, the step in which the comparator's latch regenerated.
Nothing drives S there, so the step was a wrong Newton solution that the
truncation check let through. ngspice's chgtol of 10 fC is more charge than a
few-fF node holds at full swing, so such a node does not limit the step.
With the longest step halved the code was 446, with KLU in place of Sparse
it was 439, and with chgtol at 1 fC it was 446 at the same 1 ns step. The
converter decks now set chgtol=1e-15. The fast static and sine runs then
read 0.75 and 1.15 LSB, with analysis times close to the earlier ones
(``signoff sim`` of each at fast, schematic). Halving the step to 0.5 ns
without it fixed the static input but stopped the fast sine run with
"timestep too small" at 70.8 us.

19 Drawn chain slower than its schematic
========================================

The first drawing of the comparator core had a routing channel on each side
of every row and the select gates in a row of their own. Its chain nodes
carried 3 to 5 fF of wiring and the select nodes 20 to 38 fF, so the core's
delay at the middle code and T = 0.5 V was 2328 ns at typ against 343 ns on
the schematic with its 0.5 fF estimates. One channel shared by the two chain
rows, the select gates in the free starver slots and the latch at the end of
the chain brought it to 1230 ns at typ, 2073 ns at slow and 887 ns at fast
(``signoff run signoff/comparator_core.toml``, extracted). The chain nodes
still carried 2.0 to 2.9 fF and the select nodes 4 to 14 fF (C04 3.8, M0
9.5, M1 13.9, C20 5.5, S 9.0 fF). Redrawn for the new input stage, with the
M0 and M1 trunks on Metal5 and the kick device beside C01, the chain nodes
carry 2.1 to 3.7 fF and the select nodes 3.6 to 10.3 fF, and the extracted
core is 2.0 to 2.5 times slower than its schematic. The middle code now
meets core_delay at every corner, but the trim search on the extracted core
found no code that decides 1 at 0.5 V at typ, slow or fast (signoff sim of
the trim bench with the core's layout). The row core_delay_fastest was added
for this, and the converter still runs the core's schematic.

20 Layout rules met while drawing the core
==========================================

The generator's gate contacts on top of a 0.15 um diffusion and its
full-width gate contact metal on w = 0.15 um, l = 1 um devices broke rule
M1.b. Every device is now generated with its gate contacts at the bottom and
placed upside down where they are needed at the top, with ``polycov 50``.
LVS then found NBDN joined to M0, M1 and S, because the via pads of the bias
gates overlapped the select-gate wires. NBUP and NBDN now run on the
outermost tracks, with an empty track or LAUNCH between them and the stage
nodes.

21 Input gate current and a slow follower
=========================================

A PMOS common-source input leaked 179 pA/um2 at T = 0.25 V at fast against
about 38 pA allowed in all, its current at 0.5 V moved 9.6 times across the
corners against the coarse trim's 4.6, and its current falls as T rises. A
thick-oxide NMOS on T does not leak, but its current moved 123 times across
the corners. The input is now a thin-oxide PMOS follower, its well tied to its
source F, driving a thick-oxide NMOS. F then took about 100 ns to rise at
launch, which flattened the delay slope, so a kick device lifts F until the
first stage has switched. A first follower bias with a 3 um2 gate on ENB and
a hard clamp on F stopped the noise runs with "timestep too small" at the
LAUNCH edge and at latch set. A separate small switch for the bias and a
1 um long clamp removed those stops.

22 Noise lines broken by ngspice's notes
========================================

The noise bench stopped on the merged tree because one run listed a
resistor's sources in another order. ngspice had written a "Starting dynamic
gmin stepping" note into the middle of a printed line, and the reader skipped
the broken line. stderr is now kept apart and appended after the run, and a
noise line that cannot be read fails the bench.

23 Switched control stops the co-simulated sine run
===================================================

A first cut of the control's switched supply (a header of 2 x 360 um, a
VDDL-good detector and always-on isolation gates of kit cells) met the
power-down current at fast with 189.3 nA. With it in the netlist the
co-simulated sine run at typ stopped with "timestep too small" at 27.4 us, at
a step of 1.25e-21 s (``signoff sim`` of the sine bench at typ), and its
logic_wake deck stopped at fast at every CLK or DEC edge after the release.
The switched supply is kept out of the netlist until these stops are
understood.

A later cut, with a header of 2 x 640 um (the drop at fast was 40.7 mV with
2 x 450 um) and its release decks integrated by the trapezoidal rule at
chgtol 0.1 fC, met the power-down row with 235.2 nA at fast, and its
logic_wake bench found no fault at typ, slow or fast (``signoff sim`` of
each bench, schematic). With gear and the default chgtol every fast release
had stopped at a falling CLK edge with its nodes at nan, as in entry 25. In
a clean-clone run of ``.ci/run`` of that cut the control's power run of the
typical sine bench, still on gear and the default chgtol, stopped the same
way at 2.5 us, and logic_wake (1314 to 2099 s of analysis a corner) with
the isolation in every converter deck made one co-simulated conversion cost
347 to 405 s at fast and slow. That run had not yet started logic_wake
88 minutes in, so it could not end within CI's two hours. That cut waits for
a cheaper converter deck.

24 Typical sine run stopped in CI
=================================

In the CI run of the re-sized core the co-simulated sine run at typ stopped
with "timestep too small" at 36.5 us, at a step of 1.25e-21 s and naming
VREF, in the middle of a decision (about 300 ns after LAUNCH rose). In the
same run the wake deck at typ stopped at 120.0 us, also naming VREF, and one
trim trial of the third mismatch sample at typ at 216 ns, naming the kit
buffer that drives DCLK, both at the same relative step size. The rows
function_typ, function, first_conversion, first_done_complete and power at
typ and trip_error_mismatch got no figure, while every run at slow and fast
finished. The same deck run by
hand outside signoff, with the kit's spiceinit, ran for 26 minutes of CPU,
three times the analysis time at which the CI run had stopped, and was then
ended without having stopped. Variants without chgtol, with rshunt and with
a 0.8 ns longest step were ended at the same time, so they show nothing.
Stops of this size met the typical sine run twice in this work (here and
entry 23) and the slow wake and noise decks before, always where an edge
regenerates. In this run they came only at typ, after the input stage was
re-sized, whose follower bias and clamp had met such stops in the noise
decks (entry 21). The cause was found later (entry 25).

25 Newton iterations left at nan, and a buffer pair thrown past the rails
=========================================================================

The CI's typical sine deck, rerun by hand outside signoff in the same folder
with ngspice's debug notes on, stopped at the same time (36.548 us) and
reported nodes at nan just before "timestep too small". A Newton iteration
had failed on a step across an edge, and ngspice starts the next, shorter
try from the last iterate, not from the last accepted point, so once a node
is nan every try fails down to the smallest step. The failed iterations come
where ngspice's chgtol of 10 fC lets the truncation error ignore nodes of a
few fF: steps of 0.1 to 0.4 ns crossed the latch's regeneration or the reset
of the chain and the kit buffers in one go. The named node is only the first
that failed the convergence test.

Runs of copies of one trim trial deck, by hand outside signoff, with the
input stepped by 0.1 mV from 0.470 V, measured how often this happens. At typ
(mismatch sample 2, code CUR 3, INV 3, DEL 2), 4 of 252 runs stopped with
ngspice's default chgtol, three as the latch regenerated and one as the reset
crossed the buffer chain, and none of 252 with chgtol at 0.1 fC; the mean
analysis time went from 15.8 to 35.8 s. With KLU 1 of the first 214 stopped.
At fast (a trial of the fast search) 3 of the first 216 stopped, all as
LAUNCH fell, so the stops are not particular to typ. One conversion of the
CI's static deck at typ took 177.6 s of analysis at 1 fC and 255.0 s at
0.1 fC, with the same code (46). The converter decks and the trim decks,
which also feed the noise bench's slope runs, now set chgtol to 0.1 fC; the
control's power run, which has no comparator, keeps ngspice's default.

The same runs showed the first cut's buffer pair, a long-channel inverter
(5 um long), throwing its output node to 2.1 V and -0.84 V at each edge (a
hand run of four pairs at typ): the channel that turns on under the output
takes or gives its charge there, on a node of about 1 fF. Each pair is now a
starved inverter with its starvers at the rails, minimum switches next to
the output and a 2.5 um by 1 um NMOS gate as its load; its output stays
between -0.01 and 1.21 V in the same run. ``signoff sim`` of the trim bench
with the new pair gave trip errors of 0.227, 1.242 and 0.305 mV at typ, slow
and fast (schematic), and two of the five typical mismatch samples still
stopped, before chgtol was changed. In the CI run of f497ed5, with both
changes, no run stopped at any corner or sample.

26 Gate loads of the buffer pairs leak in power-down
====================================================

The same CI run gave 923.1 nA of power-down current at fast, against 750.7 nA
before the buffer pairs were redrawn; the analog supply carried 278.3 nA of
it. Each pair's load is the gate of a thin-oxide NMOS of 2.5 um2, and a gate
held high at 1.32 V and 70 C tunnels through its oxide. With the pairs'
switches made 0.5 um long, adding gate area, the analog share rose to
323.3 nA, and with the loads made thick-oxide NMOS of the same size it fell
to 123.3 nA (``signoff sim`` of the powerdown bench at fast, schematic, one
run each), so the loads leak about 155 nA. A thick-oxide load has less
capacitance for its area, so each load is now a thick-oxide NMOS of 4.5 um
by 2 um. With it the powerdown bench gave 768.1 nA at fast, and the trim
bench trip errors of 0.852, 0.773 and 1.164 mV at typ, slow and fast and
0.07 to 0.773 mV over the five typical mismatch samples (``signoff sim`` of
each bench, schematic).

27 Operating point of the hold and weights decks at the slow crossings
======================================================================

At the crossed corners of ``make crossings`` the hold deck stopped at slow
and hot (ss, 1.08 V, 70 C) and the weights deck at slow and hot and at slow
devices with fast passives, each with "Transient op failed" from the plain
Newton start of the operating point. Both decks now set noopiter, as the
trim and settle decks do, so the operating point starts from gmin stepping.
Then the hold deck gave a droop of 0.0129 LSB at slow and hot, and the
weights deck settling residues of 0.0006 and 0.0001 LSB at the two crossings
(``signoff sim`` of each bench at each crossing, schematic); at slow devices
with fast passives the hold deck gave 0.0018 LSB before and after the
change.

28 Longest step under the small chgtol
======================================

With chgtol at 0.1 fC the longest step of the trial and converter decks was
tried again, to save CPU. Copies of the trimmed-trip deck at typ and fast,
run by hand outside signoff with the input stepped by 0.2 mV across the trip
point, gave the same decisions at 5 and 10 ns as at 2 ns in 20 decks each,
with 4 to 6 % fewer Newton iterations (``.option acct``). With no limit, one
of seven fast decks stopped with "timestep too small" on the kit buffer
that drives LAUNCH, as the latch regenerated. Three co-simulated conversions
(0.314, 0.707 and 0.5 V) gave the same codes at 1 ns, 2 ns and no limit at
typ and fast, with 20 to 36 % fewer time points but no clear gain in
analysis time on a loaded machine; the slow run at 2 ns was ended after
20 minutes without a result. Most time points and iterations lie on the
edges, so the 2 ns trial step and the 1 ns converter step are kept.

29 Converter and trial decks over their CPU budget
==================================================

With chgtol at 0.1 fC one co-simulated conversion took 143 to 158 s of
analysis and one trim search 419 to 477 s in the CI run of f497ed5, against
75 s and 4 minutes. Copies of one sine deck cut to two conversions (0.314 V
twice at typ; 0.314 and 0.707 V at slow and fast; code CUR 3, INV 3, DEL 1,
the control co-simulated), run by hand outside signoff with signoff's
spiceinit, five to eight runs sharing the machine's 8 cores, showed where
the time goes. Of the 49326 time points at typ, 24131 are steps at the 1 ns
limit, and a copy with PD held high, in which nothing converts, took 158 s
of the 334 s of the same deck converting (both at the tolerances chosen
below). The rest sit within 6 ns after each clock edge, where the control's
outputs switch the DAC, LAUNCH and DCLK: 20376 steps there were shorter than
0.1 ns, while the starved chain's slow edges added few points.

| Deck options: changes from the first row, 1 ns longest step unless given | typ | slow | fast | Codes |
|---|---|---|---|---|
| benches' reltol 1e-4, chgtol 0.1 fC, gear | 442 to 453 s | 447 s | 404 s | 320, 320; 312, 719; 301, 708 |
| reltol 1e-3 | 286 s | | | as above |
| chgtol 10 fC (ngspice's) | 280 s | | | as above |
| KLU in place of Sparse | 446 s | | | as above |
| trapezoidal rule | 377 s | | | as above |
| reltol 1e-3, chgtol 0.01 fC | 334 s | 349 s | 304 s | as above at each corner |
| reltol 1e-3, chgtol 0.01 fC, trapezoidal | 252 s | 255 s | 227 s | 320, 896 at fast, wrong |
| reltol 1e-3, chgtol 0.1 fC, trapezoidal | 221 s | | | as above |
| DAC and LAUNCH bridges with 1 ns edges | 437 s | | | as above |
| reltol 1e-3, chgtol 0.01 fC, 5 ns step | 185 s | | | 448, 320, wrong |
| reltol 1e-3, chgtol 0.01 fC, 2 ns step | 195 s | 270 s | 217 s | 312, 587 at slow, wrong |
| benches' tolerances, 2 ns step | 270 s | 397 s | 352 s | as above at each corner |

The d_cosim delay was twice the longest step in every run. ngspice bounds
the truncation error of a charge by reltol times the larger of the charge
and chgtol, so the few-fF nodes whose Newton failures entry 25 traced are
watched down to reltol times chgtol; reltol 1e-3 with chgtol 0.01 fC keeps
the 1e-20 C of the benches' pair and loosens only the larger charges. With
it the time of the comparator's output edge after LAUNCH moved by 0.8 ns at
most and by 0.3 ns near the trip point, about 0.13 mV of T at the noise
bench's slope of 2.4 ns/mV, the same at each launch, and every decision and
code stayed. The trapezoidal rule and the
longer steps gave wrong codes; the runs with wrong codes showed DEC moving
at times no clock explains, as in entry 18. 64 trial decks of the trimmed
code at typ and 32 at fast, with the level stepped by 0.5 mV from 0.470 V,
all ran through at the new tolerances in 19 to 29 s and 16 to 19 s, where
five of them at the benches' tolerances, with more runs sharing the
machine, took 33 to 45 s. The typical code decided 1 at 0.499 V at the new
tolerances and 0 at the benches'.

The trial decks took the same pair first. ``signoff sim`` of the trim
bench then gave one search of 11 trial decks in 230 s at typ and 215 s at
fast, trip errors of 0.383 and 1.008 mV and codes 3, 3, 2 and 7, 3, 0
(schematic). In a ``signoff run`` of the whole configuration (commit 9bab0bd,
in its worktree, 2026-12-25 13:12 to 13:56 UTC, nothing else running but two runs
of the cosim_check bench, the command of ``make cosim-check``, started
5 minutes later at the lowest priority) one search took 206 to
256 s, but the untrimmed bisection of the fifth mismatch sample at typ
stopped with "timestep too small" on VREF at 2.0 us, and at typ the noise
bench's slope launch, a trial deck at a 0.25 ns longest step, found the
trimmed code 3, 3, 2 deciding 0 at vtrim: at the trial decks' 2 ns step the
looser reltol moved the trip point by more than the trimmed code's margin.
The trial decks went back to the benches' tolerances, and the converter
decks kept the new pair, at their 1 ns longest step. In the run above one
conversion took 103.1 to 120.6 s of analysis (fast, typ) with every core
busy, against 143 to 158 s in the CI run of f497ed5, and no converter run
stopped. In a clean-clone run of ``.ci/run`` of that change (commit cd33611,
2026-12-25 from 13:57 UTC) the typical sine run, with the code 3, 3, 1 that
the trial decks at the benches' tolerances found, stopped with "timestep
too small" at 20.8 us, at a step of 1.25e-21 s, naming DEL3, as in entry 17,
while the static runs at typ, slow and fast, the wake runs at typ and slow
and the fast sine run (114.7 s a conversion) ran through with the figures
of the runs before; the slow sine and fast wake runs were still running
when that CI run was ended.
So the looser pair also leaves a Newton iteration at nan now and then, and
the converter decks are back at the benches' tolerances as well, and no
deck runs at the pair. The two cosim_check runs at
the pair were ended unfinished.

What stays for later work: in a converter deck the 1 ns floor takes about
half of the time and the edges after each clock edge most of the rest,
while the trapezoidal rule and longer steps gave wrong codes. Entry 28's
reading that the edges take nearly all of the time rests on the trial
decks' iteration counts; for the converter decks it does not hold. The
CPU budget stays open (``signoff/pending``, key cpu_budget).

The mismatch samples of the trim bench no longer bisect the untrimmed trip
point of the middle code, whose row takes no samples; that saves about nine
of some 30 trial decks in each of the five samples.

30 Core decks stopped after the thick-oxide loads
================================================

In the clean-clone run of ``.ci/run`` of 31bfba1 (2026-12-25, 14:25 to
15:38 UTC) the drawn core's configuration failed: the core delay deck at
slow stopped with "timestep too small" at 2.28 us naming a node of the
buffer chain, and the fastest-code deck at fast at 6.43 us, both at a step
of 1.25e-21 s. These decks hold the buffer chain, whose pairs took their
thick-oxide gate loads after the CI run of f497ed5 (entry 26), and they
still ran at ngspice's chgtol of 10 fC, so a Newton iteration across a
chain edge was left at nan as in entry 25. The launch include of both decks
now sets chgtol to 0.1 fC, and ``signoff run signoff/comparator_core.toml``
in the worktree of 31bfba1 with that change passed DRC, LVS and its fault,
with core delays of 1129.5, 1274.6 and 1174.8 ns and fastest-code delays of
524.0, 741.8 and 429.8 ns at typ, slow and fast (extracted layout).
