* ==============================================================================
* comparator.spice -- time-domain comparator of doudel
* ==============================================================================
.subckt comparator T LAUNCH DCLK CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 DEL0 DEL1 DEL2 DEL3 DEC VDD VSS
XCORE   T     LAUNCH CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 EDGE VDD VSS comparator_core
XDELAY  EDGE  DEL0  DEL1  DEL2  DEL3  D    VDD  VSS  buffer_chain
XDECIDE D     DCLK  DEC   VDD   VSS  decision_ff
.ends comparator
