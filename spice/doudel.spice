* ==============================================================================
* doudel.spice -- 10-bit SAR ADC macro, top level
* ==============================================================================
* Instances and estimated wire loads. The leaf netlists, comparator.spice and
* one of the two views of sar_logic are included by the bench.

.subckt doudel VIN CLK PD CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 DEL0 DEL1 DEL2 DEL3
+ DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DONE
+ VREF VDDA VDDD VSS

* sampling and DAC
xswitch VIN T X SMP VREF VDDA VSS sample_switch
xdac    T X B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VSS dac_array
xdriver DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9
+       B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VREF VSS dac_driver

* comparator
xcomparator T LAUNCH DCLK CUR0 CUR1 CUR2 CUR3 INV0 INV1 INV2 DEL0 DEL1 DEL2 DEL3
+           DEC VDDA VSS comparator

* control
xlogic CLK PD DEC SMP LAUNCH DCLK
+      DAC0 DAC1 DAC2 DAC3 DAC4 DAC5 DAC6 DAC7 DAC8 DAC9
+      DATA0 DATA1 DATA2 DATA3 DATA4 DATA5 DATA6 DATA7 DATA8 DATA9 DONE
+      VDDD VSS sar_logic

* ------------------------------------------------------------------------------
* Wire loads between the control and the blocks (estimates)
* ------------------------------------------------------------------------------
* Metal2 at about 0.2 fF/um; the control sits beside the comparator and at
* the end of the DAC drivers' row.

XWSMP    SMP    VSS cparasitic c=20f  $ 100 um to the switch at the array input
XWLAUNCH LAUNCH VSS cparasitic c=10f  $ 50 um to the comparator core
XWDCLK   DCLK   VSS cparasitic c=10f  $ 50 um to decision_ff
XWDEC    DEC    VSS cparasitic c=10f  $ 50 um back to the control
XWDAC0   DAC0   VSS cparasitic c=20f  $ 100 um along the driver row
XWDAC1   DAC1   VSS cparasitic c=20f  $ as DAC0
XWDAC2   DAC2   VSS cparasitic c=20f  $ as DAC0
XWDAC3   DAC3   VSS cparasitic c=20f  $ as DAC0
XWDAC4   DAC4   VSS cparasitic c=20f  $ as DAC0
XWDAC5   DAC5   VSS cparasitic c=20f  $ as DAC0
XWDAC6   DAC6   VSS cparasitic c=20f  $ as DAC0
XWDAC7   DAC7   VSS cparasitic c=20f  $ as DAC0
XWDAC8   DAC8   VSS cparasitic c=20f  $ as DAC0
XWDAC9   DAC9   VSS cparasitic c=20f  $ as DAC0

.ends doudel
