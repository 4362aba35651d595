.subckt detector VDD VSS IN OUT VBN VBP
XC1 G IN cap_cmim w=14u l=14u $ 0.3 pF
XR1 G VBN VSS rppd w=0.5u l=10u $ 5.3 kohm, 100 MHz corner
XM5 OUT G VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 $ 1.8 um2 gate for matching, 20 fF on the combiner node
XM6 OUT VBP VDD VDD sg13_lv_pmos w=2u l=1u $ 10 uA, quiescent current of M5
XCB1 IN VSS cparasitic c=3f $ bottom plate of XC1
.ends detector
