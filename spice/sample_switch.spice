* ==============================================================================
* sample_switch.spice -- series-gate sampling switch and X reset
* ==============================================================================

.subckt sample_switch VIN T X SMP VREF VDD VSS

* ------------------------------------------------------------------------------
* Gate phases
* ------------------------------------------------------------------------------
* The chain opens the T side first (A, then B) and the VIN side after it (C,
* then D). The outer gates' channel charge then lands on the middle nodes and
* VIN, not on T, which keeps the sampled error linear in VIN.

* A: inner PMOS gate and X reset, low while SMP is high
XI1N A   SMP VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ 15 fF of gate load, edges within 150 ps at ss
XI1P A   SMP VDD VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ balanced with the NMOS

* B: inner NMOS gate
XI2N B   A   VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XI1N
XI2P B   A   VDD VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as XI1P

* C: outer PMOS gate and MP clamp
XI3N C   B   VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XI1N
XI3P C   B   VDD VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as XI1P

* D: outer NMOS gate and MN clamp
XI4N D   C   VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ as XI1N
XI4P D   C   VDD VDD  sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u   $ as XI1P

* ------------------------------------------------------------------------------
* Series gates
* ------------------------------------------------------------------------------
* The NMOS pair and the PMOS pair have their own middle nodes. In hold MN is
* clamped to VREF and MP to VSS, so each inner device sees its gate at least
* 0.25 V beyond both of its terminals once T is within 0.25 to 0.75 V. A common
* middle node at VREF would leave the inner PMOS at Vsg = VREF - VDD, which is
* only -80 mV at 1.08 V and leaks about 0.2 nA/um at ff, 70 C.
*
* Both PMOS wells follow the signal (XPO on VIN, XPI on T), which removes their
* body effect near mid-range and halves the worst time constant at ss, 1.08 V.
* In hold MP sits at VSS, below both wells. While tracking a large step, the MP
* junction can forward bias briefly, and it then conducts in parallel with its
* own channel.

* NMOS pair, carries the lower half of the range
XNO VIN  D   MN  VSS  sg13_lv_nmos w=10u  l=0.13u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ wide, its charge and junctions stay off T
XNI MN   B   T   VSS  sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ first-cycle leakage at T = 0 and charge on T grow with w

* PMOS pair, carries the upper half of the range
XPO VIN  C   MP  VIN  sg13_lv_pmos w=10u  l=0.13u ng=1 as=3.4p  ad=3.4p  ps=20.68u pd=20.68u $ as XNO
XPI MP   A   T   T    sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u  $ tau 36 ns at ss; sized against XNI for the least charge error

* Well junctions, 0.47 fF/um of edge and 0.07 fF/um2 (the kit's well-to-substrate
* figures from its isolation-box diode, the nearest it has for a plain n-well).
* They are linear here. With the diode's grading the XPI well would add about
* 0.02 LSB rms of nonlinear charge on T over 0 to 1 V.
XCWT T   VSS  cparasitic c=8f   $ XPI well, 4.6 um by 2.0 um with its tap
XCWV VIN VSS  cparasitic c=13f  $ XPO well, 10.6 um by 2.0 um

* ------------------------------------------------------------------------------
* Hold clamps and X reset
* ------------------------------------------------------------------------------

XCN MN   D   VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ holds MN against 9 nA of XNO leakage at ff
XCP MP   C   VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ holds MP against XPO leakage at 1.08 V

* The long channel cuts the hold leakage into X at 1.08 V (Vsg = -80 mV).
XRX X    A   VREF VDD sg13_lv_pmos w=1u   l=0.3u  ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ settles X well within one cycle at ss

.ends sample_switch
