.subckt detector VDD VSS IN OUT VBN VBP
XC1 G IN cap_cmim w=20u l=20u $ 0.6 pF
XR1 G VBN VSS rppd w=0.5u l=5u $ 2.7 kohm, 90 MHz corner with C1 and the gate
XM5 OUT G VSS VSS sg13_lv_nmos w=10.4u l=0.7u ng=4 $ 7.3 um2 of gate for matching, 0.7 um to hold K where the output row needs it
XM6 OUT VBP VDD VDD sg13_lv_pmos w=2u l=1u $ 10 uA, quiescent current of M5
.ends detector
