.subckt balun VDD VSS LO LOBP LOBN IBIAS

* input coupling and match
XCIN LO x cap_cmim w=80u l=80u m=2 $ 19 pF in two plates, 9 ohm at 0.9 GHz
XRSH x VSS VSS rppd w=15u l=2.2u b=0 $ near 40 ohm, so the pin stays near 90 mV and the cg current over half its mean

* Each load is an rppd beside a pmos held on by its gate at VSS. The pmos output resistance rises with its
* threshold and falls with the supply and the mobility, as the nmos gm does, so the gain holds at the slow, hot
* and 1.08 V corners and falls at fast_cold.

* common-gate side, in phase
XMCG LOBP gcg x VSS sg13_lv_nmos w=8u l=0.13u ng=16 $ about 1.2 mA at typ
XRLP VDD LOBP VSS rppd w=5u l=8.5u b=0 $ about 450 ohm
XMLP LOBP VSS VDD VDD sg13_lv_pmos w=8.3u l=0.13u ng=4 $ near the edge of saturation, about 360 ohm at typ

* common-source side, inverted
XCCS x gcs cap_cmim w=25u l=25u $ 0.9 pF against a few fF of gate
XMCS LOBN gcs VSS VSS sg13_lv_nmos w=9u l=0.13u ng=18 $ same size and current, so same gm
XRLN VDD LOBN VSS rppd w=5u l=8.5u b=0 $ same as XRLP
XMLN LOBN VSS VDD VDD sg13_lv_pmos w=8.3u l=0.13u ng=4 $ same as XMLP

* 10 uA in, 80 uA into each replica
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u $ 10 uA diode
XMB1 pm IBIAS VSS VSS sg13_lv_nmos w=1u l=1u $ 10 uA into the pmos diode
XMP0 pm pm VDD VDD sg13_lv_pmos w=4u l=0.5u $ unit, wide and short for drain headroom at 1.08 V
XMP1 rcs pm VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ 8 units, 80 uA
XMP2 rcg pm VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ same as XMP1

* replicas, one finger of each device
XMR1 rcs rcs VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one finger of XMCS
XRG1 rcs gcs VSS rppd w=0.5u l=40u b=0 $ 20 kohm keeps the gate off the replica
XMR2 rcg rcg rsrc VSS sg13_lv_nmos w=0.5u l=0.13u $ one finger of XMCG
XRR2 rsrc VSS VSS rppd w=0.9375u l=2.2u b=0 $ the shunt at 1/16 width
XRG2 rcg gcg VSS rppd w=0.5u l=40u b=0 $ 20 kohm
XCG gcg VSS cap_cmim w=30u l=30u $ ac ground for the cg gate
.ends balun
