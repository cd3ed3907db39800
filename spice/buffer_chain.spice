* ==============================================================================
* buffer_chain.spice -- fine trim delay of the comparator
* ==============================================================================

* ------------------------------------------------------------------------------
* One DEL step: a starved inverter loaded by a gate, and a restoring one
* ------------------------------------------------------------------------------
* The starvers sit at the rails with their gates tied on, so the node B sees
* only the small switches' overlap and no channel that turns on under it. A
* long-channel inverter on B had thrown B to 2.1 V and -0.8 V at each edge.
.subckt buffer_chain_pair A Y VDD VSS
XMPR    P    VSS  VDD  VDD  sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starver, always on, sets the rising step
XMPW    B    A    P    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, minimum so it loads A little
XMNW    B    A    N    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ switch, minimum
XMNR    N    VDD  VSS  VSS  sg13_lv_nmos w=0.15u l=2u    ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starver, always on, sets the falling step
XMC     VSS  B    VSS  VSS  sg13_hv_nmos w=4.5u  l=2u    ng=1 as=1.530p ad=1.530p ps=9.68u pd=9.68u  $ thick-oxide gate load, which does not leak, about 2.6 ns a pair at typ
XMPF    Y    B    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ restores the edge for the next step
XMNF    Y    B    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ restores the edge for the next step
XCW1    B    VSS  cparasitic c=0.3f                                                                    $ wire, about 6 um of Metal1
XCW2    Y    VSS  cparasitic c=0.3f                                                                    $ wire, about 6 um of Metal1
.ends buffer_chain_pair

* ------------------------------------------------------------------------------
* Small gates
* ------------------------------------------------------------------------------
.subckt buffer_chain_inv A Y VDD VSS
XMP     Y    A    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, about balanced
XMN     Y    A    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
.ends buffer_chain_inv

* Transmission gate, on while EN is high and ENB low.
.subckt buffer_chain_tgate A Y EN ENB VDD VSS
XMN     A    EN   Y    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ both paths of a mux alike
XMP     A    ENB  Y    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ both paths of a mux alike
.ends buffer_chain_tgate

* ------------------------------------------------------------------------------
* Chain of 1, 2, 4 and 8 pairs, each bypassed while its DEL bit is low
* ------------------------------------------------------------------------------
.subckt buffer_chain IN DEL0 DEL1 DEL2 DEL3 OUT VDD VSS

XIB0    IN    A0    VDD   VSS  buffer_chain_inv
XIB1    A0    B0    VDD   VSS  buffer_chain_inv

XP00    B0    E0    VDD   VSS  buffer_chain_pair
XT00    B0    G0    DELB0 DEL0  VDD  VSS  buffer_chain_tgate
XT01    E0    G0    DEL0  DELB0 VDD  VSS  buffer_chain_tgate
XM00    G0    H0    VDD   VSS  buffer_chain_inv
XM01    H0    B1    VDD   VSS  buffer_chain_inv

XP10    B1    F10   VDD   VSS  buffer_chain_pair
XP11    F10   E1    VDD   VSS  buffer_chain_pair
XT10    B1    G1    DELB1 DEL1  VDD  VSS  buffer_chain_tgate
XT11    E1    G1    DEL1  DELB1 VDD  VSS  buffer_chain_tgate
XM10    G1    H1    VDD   VSS  buffer_chain_inv
XM11    H1    B2    VDD   VSS  buffer_chain_inv

XP20    B2    F20   VDD   VSS  buffer_chain_pair
XP21    F20   F21   VDD   VSS  buffer_chain_pair
XP22    F21   F22   VDD   VSS  buffer_chain_pair
XP23    F22   E2    VDD   VSS  buffer_chain_pair
XT20    B2    G2    DELB2 DEL2  VDD  VSS  buffer_chain_tgate
XT21    E2    G2    DEL2  DELB2 VDD  VSS  buffer_chain_tgate
XM20    G2    H2    VDD   VSS  buffer_chain_inv
XM21    H2    B3    VDD   VSS  buffer_chain_inv

XP30    B3    F30   VDD   VSS  buffer_chain_pair
XP31    F30   F31   VDD   VSS  buffer_chain_pair
XP32    F31   F32   VDD   VSS  buffer_chain_pair
XP33    F32   F33   VDD   VSS  buffer_chain_pair
XP34    F33   F34   VDD   VSS  buffer_chain_pair
XP35    F34   F35   VDD   VSS  buffer_chain_pair
XP36    F35   F36   VDD   VSS  buffer_chain_pair
XP37    F36   E3    VDD   VSS  buffer_chain_pair
XT30    B3    G3    DELB3 DEL3  VDD  VSS  buffer_chain_tgate
XT31    E3    G3    DEL3  DELB3 VDD  VSS  buffer_chain_tgate

XIO0    G3    A4    VDD   VSS  buffer_chain_inv
XIO1    A4    OUT   VDD   VSS  buffer_chain_inv

XID0    DEL0  DELB0 VDD   VSS  buffer_chain_inv
XID1    DEL1  DELB1 VDD   VSS  buffer_chain_inv
XID2    DEL2  DELB2 VDD   VSS  buffer_chain_inv
XID3    DEL3  DELB3 VDD   VSS  buffer_chain_inv

.ends buffer_chain
