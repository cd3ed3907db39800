* ==============================================================================
* decision_ff.spice -- comparator decision flip-flop
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------
.subckt decision_ff_inv A Y VDD VSS
XMP     Y    A    VDD  VDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ strong loop gain for metastability
XMN     Y    A    VSS  VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ strong loop gain for metastability
.ends decision_ff_inv

* Output stage, slow on purpose so that DEC outlasts the hold time of the
* registers clocked by the same edge.
.subckt decision_ff_slow A Y VDD VSS
XMP     Y    A    VDD  VDD  sg13_lv_pmos w=0.3u  l=0.5u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long channel adds clock-to-output delay
XMN     Y    A    VSS  VSS  sg13_lv_nmos w=0.15u l=0.5u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ long channel adds clock-to-output delay
.ends decision_ff_slow

* Transmission gate, on while EN is high and ENB low.
.subckt decision_ff_tgate A Y EN ENB VDD VSS
XMN     A    EN   Y    VSS  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ low resistance into the latch
XMP     A    ENB  Y    VDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ low resistance into the latch
.ends decision_ff_tgate

* ------------------------------------------------------------------------------
* Master-slave flip-flop on the rising edge of CLK
* ------------------------------------------------------------------------------
.subckt decision_ff D CLK Q VDD VSS

* Local clocks
XICB    CLK   CLKB  VDD   VSS  decision_ff_inv
XICI    CLKB  CLKI  VDD   VSS  decision_ff_inv

* Master, transparent while CLK is low
XTM0    D     M     CLKB  CLKI  VDD  VSS  decision_ff_tgate
XIM0    M     MB    VDD   VSS  decision_ff_inv
XIM1    MB    MF    VDD   VSS  decision_ff_inv
XTM1    MF    M     CLKI  CLKB  VDD  VSS  decision_ff_tgate

* Slave, transparent while CLK is high
XTS0    MB    S     CLKI  CLKB  VDD  VSS  decision_ff_tgate
XIS0    S     SB    VDD   VSS  decision_ff_inv
XIS1    SB    SF    VDD   VSS  decision_ff_inv
XTS1    SF    S     CLKB  CLKI  VDD  VSS  decision_ff_tgate

* Output buffer
XIQ0    SB    QB    VDD   VSS  decision_ff_slow
XIQ1    QB    Q     VDD   VSS  decision_ff_slow

.ends decision_ff
