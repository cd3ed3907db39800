* ==============================================================================
* comparator_core.spice -- time-domain comparator core
* ==============================================================================
* Junction areas follow the kit's cells: one 0.34 um diffusion strip a finger,
* as = w*0.34u and ps = 2*(w+0.34u); multi-finger devices count the shared
* strips once (ng+1 strips, source strips on the outside).

* ------------------------------------------------------------------------------
* Starved stage, output falling at launch
* ------------------------------------------------------------------------------
* The starver sits next to the output, so the node between it and the switch
* can only leak to VSS while idle and the first launch sees no charge sharing.
.subckt comparator_core_nstage IN OUT NBDN VDD VSS
XMP     OUT  IN    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ unstarved reset pull-up, long to load the stage before
XMN     X    IN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ switch, rail side, long to load the stage before
XMS     OUT  NBDN  X    VSS  sg13_lv_nmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starver, one finger of the NBDN diode
.ends comparator_core_nstage

* ------------------------------------------------------------------------------
* Starved stage, output rising at launch
* ------------------------------------------------------------------------------
.subckt comparator_core_pstage IN OUT NBUP VDD VSS
XMP     Y    IN    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ switch, rail side, long to load the stage before
XMS     OUT  NBUP  Y    VDD  sg13_lv_pmos w=0.3u  l=2u    ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starver, one finger of the NBUP diode
XMN     OUT  IN    VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ unstarved reset pull-down, long to load the stage before
.ends comparator_core_pstage

* ------------------------------------------------------------------------------
* Small gates
* ------------------------------------------------------------------------------
.subckt comparator_core_inv A Y VDD VSS
XMP     Y    A     VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum, about balanced
XMN     Y    A     VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
.ends comparator_core_inv

.subckt comparator_core_nand A B Y VDD VSS
XMPA    Y    A     VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMPB    Y    B     VDD  VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum
XMNA    Y    A     X    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ doubled for the stack
XMNB    X    B     VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ doubled for the stack
.ends comparator_core_nand

* Transmission gate, on while EN is high and ENB low.
.subckt comparator_core_tgate A Y EN ENB VDD VSS
XMN     A    EN    Y    VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum, passes slow edges only
XMP     A    ENB   Y    VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ minimum
.ends comparator_core_tgate

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------
.subckt comparator_core T LAUNCH CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 OUT VDD VSS

* Voltage-controlled current source
* MIN, a PMOS follower in its own well, is the only device on T. Between
* decisions F is held at VSS, so the channel of MIN never sees more than about
* 0.35 V and its gate current stays near 15 pA at fast. The thresholds of MIN
* and the thick-oxide GM track, so the current at 0.5 V moves by about 20 %
* across the corners. KS lifts F to about VDD - Vtn at launch and lets go once
* the first stage has switched, because XMFB alone would take about 100 ns.
XMIN    VSS   T     F     F    sg13_lv_pmos w=4u    l=0.5u  ng=1  as=1.360p ad=1.360p ps=8.68u  pd=8.68u   $ 2 um2 on T, weak inversion at 220 nA
XMFS    FS    ENB   VDD   VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ follower switch
XMFB    F     VSS   FS    VDD  sg13_lv_pmos w=0.15u l=20u   ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ follower bias, 220 nA at typ
XMKS    FS    C01   F     VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ kick, on until C01 falls
XMCLF   F     ENB   VSS   VSS  sg13_lv_nmos w=0.15u l=1u    ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ follower clamp, long so that F falls gently
XMGM    ND    F     VSS   VSS  sg13_hv_nmos w=0.75u l=5u    ng=1  as=0.255p ad=0.255p ps=2.18u  pd=2.18u   $ thick oxide, 365 nA at typ with T = 0.5 V
XMSW    NA    EN    ND    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ cut switch, Vds a few mV
XMCLD   ND    ENB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ input drain clamp
XMPD    NA    NA    VDD   VDD  sg13_lv_pmos w=2.85u l=1u    ng=19 as=0.510p ad=0.510p ps=9.80u  pd=9.80u   $ input diode, 19 unit fingers, so the base mirrors 16/19
XMCLA   NA    EN    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ mirror gate clamp

* CUR units of 1/32, 1/16, 1/8 and 1/4 of the base current.
* A deselected unit has its drain pulled to VDD, so no node floats.
XMU0    NBDN  NA    VDD   VDD  sg13_lv_pmos w=2.4u  l=1u    ng=16 as=0.459p ad=0.408p ps=8.82u  pd=7.84u   $ base of 16 unit fingers, always on
XMU1    U1    NA    VDD   VDD  sg13_lv_pmos w=0.15u l=2u    ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ half a unit, double length
XMU2    U2    NA    VDD   VDD  sg13_lv_pmos w=0.15u l=1u    ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ one unit
XMU3    U3    NA    VDD   VDD  sg13_lv_pmos w=0.3u  l=1u    ng=2  as=0.102p ad=0.051p ps=1.96u  pd=0.98u   $ two units
XMU4    U4    NA    VDD   VDD  sg13_lv_pmos w=0.6u  l=1u    ng=4  as=0.153p ad=0.102p ps=2.94u  pd=1.96u   $ four units
XMK1    U1    CUR0  NBDN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ unit switch, a few mV at full current
XMK2    U2    CUR1  NBDN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ unit switch
XMK3    U3    CUR2  NBDN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ unit switch
XMK4    U4    CUR3  NBDN  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ unit switch
XMH1    U1    CUR0  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ minimum, holds a deselected drain
XMH2    U2    CUR1  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ minimum
XMH3    U3    CUR2  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ minimum
XMH4    U4    CUR3  VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ minimum

* NMOS bias, and the PMOS bias mirrored from it at 3/5 of the current
XMND    NBDN  NBDN  VSS   VSS  sg13_lv_nmos w=1.5u  l=2u    ng=5  as=0.306p ad=0.306p ps=3.84u  pd=3.84u   $ five starver fingers
XMCLN   NBDN  ENB   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ bias clamp
XMNU    NBUP  NBDN  VSS   VSS  sg13_lv_nmos w=0.9u  l=2u    ng=3  as=0.204p ad=0.204p ps=2.56u  pd=2.56u   $ three fingers, 3/5 of XMND
XMPU    NBUP  NBUP  VDD   VDD  sg13_lv_pmos w=0.9u  l=2u    ng=3  as=0.204p ad=0.204p ps=2.56u  pd=2.56u   $ three starver fingers
XMCLP   NBUP  EN    VDD   VDD  sg13_lv_pmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u  pd=0.98u   $ bias clamp

* Enable: the source runs from launch until the latch is set
XGEN    LAUNCH QB   ENB   VDD  VSS  comparator_core_nand
XIEN    ENB   EN    VDD   VSS  comparator_core_inv

* Starved chain: dummy, two fixed pairs, segments of 1, 2 and 5 pairs, dummy
XSD0    VDD   D0    NBUP  VDD  VSS  comparator_core_pstage
XS01    LAUNCH C01  NBDN  VDD  VSS  comparator_core_nstage
XS02    C01   C02   NBUP  VDD  VSS  comparator_core_pstage
XS03    C02   C03   NBDN  VDD  VSS  comparator_core_nstage
XS04    C03   C04   NBUP  VDD  VSS  comparator_core_pstage

XS05    C04   C05   NBDN  VDD  VSS  comparator_core_nstage
XS06    C05   C06   NBUP  VDD  VSS  comparator_core_pstage
XTA0    C04   M0    INVB0 INV0  VDD  VSS  comparator_core_tgate
XTA1    C06   M0    INV0  INVB0 VDD  VSS  comparator_core_tgate

XS07    M0    C07   NBDN  VDD  VSS  comparator_core_nstage
XS08    C07   C08   NBUP  VDD  VSS  comparator_core_pstage
XS09    C08   C09   NBDN  VDD  VSS  comparator_core_nstage
XS10    C09   C10   NBUP  VDD  VSS  comparator_core_pstage
XTB0    M0    M1    INVB1 INV1  VDD  VSS  comparator_core_tgate
XTB1    C10   M1    INV1  INVB1 VDD  VSS  comparator_core_tgate

XS11    M1    C11   NBDN  VDD  VSS  comparator_core_nstage
XS12    C11   C12   NBUP  VDD  VSS  comparator_core_pstage
XS13    C12   C13   NBDN  VDD  VSS  comparator_core_nstage
XS14    C13   C14   NBUP  VDD  VSS  comparator_core_pstage
XS15    C14   C15   NBDN  VDD  VSS  comparator_core_nstage
XS16    C15   C16   NBUP  VDD  VSS  comparator_core_pstage
XS17    C16   C17   NBDN  VDD  VSS  comparator_core_nstage
XS18    C17   C18   NBUP  VDD  VSS  comparator_core_pstage
XS19    C18   C19   NBDN  VDD  VSS  comparator_core_nstage
XS20    C19   C20   NBUP  VDD  VSS  comparator_core_pstage
XTC0    M1    S     INVB2 INV2  VDD  VSS  comparator_core_tgate
XTC1    C20   S     INV2  INVB2 VDD  VSS  comparator_core_tgate
XSD1    S     D1    NBDN  VDD  VSS  comparator_core_nstage

XII0    INV0  INVB0 VDD   VSS  comparator_core_inv
XII1    INV1  INVB1 VDD   VSS  comparator_core_inv
XII2    INV2  INVB2 VDD   VSS  comparator_core_inv

* Latch: set by the chain, cleared while LAUNCH is low
* QB = not (S or (Q and LAUNCH)); S stops near the threshold once the source is
* cut, which draws nothing because the other branch of each network is open.
XMLP1   QB    S     P1    VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ doubled for the stack
XMLP2   P1    Q     VDD   VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ doubled for the stack
XMLP3   P1    LAUNCH VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1  as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ doubled for the stack
XMLN1   QB    S     VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u ng=1  as=0.051p ad=0.051p ps=0.98u pd=0.98u   $ minimum, set input
XMLN2   QB    Q     N1    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ doubled for the stack
XMLN3   N1    LAUNCH VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1  as=0.102p ad=0.102p ps=1.28u pd=1.28u   $ doubled for the stack
XILQ    QB    Q     VDD   VSS  comparator_core_inv
XIOUT   QB    OUT   VDD   VSS  comparator_core_inv

.ends comparator_core
