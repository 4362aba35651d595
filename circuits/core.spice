.include combiner.spice
.include detector.spice

.subckt core VDD VSS LOP LON RF OUTA OUTB IBIAS

* reference
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u $ 10 uA diode

XCOMB VDD VSS LOP LON RF S1 S2 IBIAS combiner
XDETA VDD VSS S1 OUTA VBN VBP detector
XDETB VDD VSS S2 OUTB VBN VBP detector

* detector bias replica
* M5R runs near the output level rather than as a plain diode, because M5 draws about 15% more
* at 0.6 V than at its own gate voltage. XRSH carries the 10 uA of the second replica PMOS.
XMB4 VBP IBIAS VSS VSS sg13_lv_nmos w=1u l=0.13u $ 10 uA
XMB5 VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u $ same as M6
XM6R1 VX VBP VDD VDD sg13_lv_pmos w=2u l=1u $ same as M6
XM6R2 VX VBP VDD VDD sg13_lv_pmos w=2u l=1u $ same as M6
XM5R VX VBN VSS VSS sg13_lv_nmos w=10.4u l=0.7u ng=4 $ same as M5
XRSH VX VBN VSS rppd w=0.5u l=44u $ 23 kohm, 0.23 V lift to the output level
XMB6 VBN IBIAS VSS VSS sg13_lv_nmos w=1.2u l=0.13u $ 10 uA, wider than the diode because it sits at 0.33 V
XCBN VBN VSS cap_cmim w=30u l=30u $ 1.35 pF, holds the gate bias against the rf fed back through XR1
.ends core
