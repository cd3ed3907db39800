* ==============================================================================
* dac_driver.spice -- bottom-plate inverters on VREF
* ==============================================================================

.subckt dac_driver D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 VREF VSS

* ------------------------------------------------------------------------------
* One inverter a bit, B[k] = VREF while D[k] is low
* ------------------------------------------------------------------------------
* D[k] comes from VDD logic, so a high input sits 80 to 320 mV above the PMOS
* source and keeps it off. The largest load (16 units, about 0.8 pF in series
* with the rest of the array) settles in about 25 ns at ss, so every bit uses
* the same small pair, which also keeps the load on the logic small.

* MSB array (bottom plates under T)
XP9 B9 D9 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pull-up tau 3 ns on 16 units at ss
XN9 B9 D9 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ full VDD drive, faster than XP9
XP8 B8 D8 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN8 B8 D8 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP7 B7 D7 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN7 B7 D7 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP6 B6 D6 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN6 B6 D6 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP5 B5 D5 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN5 B5 D5 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9

* LSB array (bottom plates under X)
XP4 B4 D4 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN4 B4 D4 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP3 B3 D3 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN3 B3 D3 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP2 B2 D2 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN2 B2 D2 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP1 B1 D1 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN1 B1 D1 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9
XP0 B0 D0 VREF VREF sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP9
XN0 B0 D0 VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XN9

* ------------------------------------------------------------------------------
* Reference decoupling
* ------------------------------------------------------------------------------
* The array takes up to 0.8 pC from VREF when bit 9 switches. Without local
* charge, VREF is the bench's 10 Ohm with only junctions on it, and the slow
* runs stop there with 'timestep too small'.

XCREF VREF VSS cap_cmim w=36u l=36u  $ 1.95 pF, settles a bit-9 step through 10 Ohm in 20 ns

.ends dac_driver
