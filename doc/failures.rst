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
node (``rshunt``) let the same deck run through, which points at a node with no
DC path once the chain has switched. CAUSE_5
