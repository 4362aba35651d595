.subckt atrim VDD VSS OUTA OUTB ATRIM0 ATRIM1 ATRIM2 ATRIM3 ATRIM4 ATRIM5 ATRIM6 IBIAS

* reference, 64 units at 10 uA
XMN0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u $ 10 uA diode
XMN1 pref IBIAS VSS VSS sg13_lv_nmos w=1u l=2u $ 10 uA into the reference
XMP0 pref pref VDD VDD sg13_lv_pmos w=19.2u l=8u ng=64 $ 64 units, so one unit carries 0.15 uA

* one unit always into OUTA, so code 64 is balanced
XMU0 OUTA pref VDD VDD sg13_lv_pmos w=0.3u l=8u $ one unit

* binary-weighted sources and their steering pairs
XMS0 d0 pref VDD VDD sg13_lv_pmos w=0.3u l=8u $ 1 unit, 2.4 um2 of gate for matching
XSW0 VDD VSS d0 OUTA OUTB ATRIM0 atrim_steer
XMS1 d1 pref VDD VDD sg13_lv_pmos w=0.6u l=8u ng=2 $ 2 units
XSW1 VDD VSS d1 OUTA OUTB ATRIM1 atrim_steer
XMS2 d2 pref VDD VDD sg13_lv_pmos w=1.2u l=8u ng=4 $ 4 units
XSW2 VDD VSS d2 OUTA OUTB ATRIM2 atrim_steer
XMS3 d3 pref VDD VDD sg13_lv_pmos w=2.4u l=8u ng=8 $ 8 units
XSW3 VDD VSS d3 OUTA OUTB ATRIM3 atrim_steer
XMS4 d4 pref VDD VDD sg13_lv_pmos w=4.8u l=8u ng=16 $ 16 units
XSW4 VDD VSS d4 OUTA OUTB ATRIM4 atrim_steer
XMS5 d5 pref VDD VDD sg13_lv_pmos w=9.6u l=8u ng=32 $ 32 units
XSW5 VDD VSS d5 OUTA OUTB ATRIM5 atrim_steer
XMS6 d6 pref VDD VDD sg13_lv_pmos w=19.2u l=8u ng=64 $ 64 units
XSW6 VDD VSS d6 OUTA OUTB ATRIM6 atrim_steer
.ends atrim

* a set bit sends its current to OUTB, which raises OUTP - OUTN
.subckt atrim_steer VDD VSS D OUTA OUTB BIT
XMI1 bitn BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ static inverter
XMI2 bitn BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ static inverter
XMA OUTA BIT D VDD sg13_lv_pmos w=1u l=0.13u $ switch, a few mV at 10 uA
XMB OUTB bitn D VDD sg13_lv_pmos w=1u l=0.13u $ same as XMA
.ends atrim_steer
