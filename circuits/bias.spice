.subckt bias VDD VSS IB_BALUN IB_LOBUF IB_CORE IB_ATRIM IB_DIFFAMP

* constant-gm core
XM1 ng ng VSS VSS sg13_lv_nmos w=2u l=1u $ unit device
XM2 pg ng ns VSS sg13_lv_nmos w=8u l=1u ng=4 $ k = 4
XR1 ns VSS VSS rppd w=1u l=38u b=0 $ 10 kohm sets 10 uA at typ
XM3 ng pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ long for output resistance at 10 uA
XM4 pg pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ same as XM3

* start-up
XMS1 su VSS VDD VDD sg13_lv_pmos w=0.3u l=20u $ trickle, under 1 uA
XMS2 pg su VSS VSS sg13_lv_nmos w=1u l=0.5u $ pulls the mirror on from zero
XMS3 su ng VSS VSS sg13_lv_nmos w=2u l=0.5u $ holds su low once the loop conducts

* outputs, 10 uA each
XMO1 IB_BALUN pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ copies of XM4, 0.45 V headroom at 1.08 V
XMO2 IB_LOBUF pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ same as XMO1
XMO3 IB_CORE pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ same as XMO1
XMO4 IB_ATRIM pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ same as XMO1
XMO5 IB_DIFFAMP pg VDD VDD sg13_lv_pmos w=4u l=1u ng=2 $ same as XMO1
.ends bias
