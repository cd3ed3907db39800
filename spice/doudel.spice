* ==============================================================================
* doudel.spice -- 10-bit SAR ADC macro, top level
* ==============================================================================
* Instances only. The leaf netlists, comparator.spice and the synthesized
* sar_logic are included by the bench.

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

.ends doudel
