.subckt balun VDD VSS LO LOBP LOBN IBIAS

* input coupling and match
XCIN LO x cap_cmim w=80u l=80u $ 9.6 pF, under 20 ohm at 0.9 GHz
XRSH x VSS VSS rppd w=10u l=2.2u b=0 $ shunt share of the match, and the cg dc path

* common-gate side, in phase
XMCG LOBP gcg x VSS sg13_lv_nmos w=8u l=0.13u ng=16 $ about 1.1 mA, gm near 4.8 mS
XRLP VDD LOBP VSS rppd w=5u l=3u b=0 $ gain about 0.9

* common-source side, inverted
XCCS x gcs cap_cmim w=25u l=25u $ 0.9 pF against a few fF of gate
XMCS LOBN gcs VSS VSS sg13_lv_nmos w=9u l=0.13u ng=18 $ same size and current, so same gm
XRLN VDD LOBN VSS rppd w=5u l=3u b=0 $ same as XRLP

* 10 uA in, 75 uA into each replica
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=1u $ 10 uA diode
XMB1 pm IBIAS VSS VSS sg13_lv_nmos w=1u l=1u $ 10 uA into the pmos diode
XMP0 pm pm VDD VDD sg13_lv_pmos w=1u l=1u $ unit
XMP1 rcs pm VDD VDD sg13_lv_pmos w=9u l=1u ng=3 $ 9 units, 90 uA
XMP2 rcg pm VDD VDD sg13_lv_pmos w=9u l=1u ng=3 $ 9 units, 90 uA

* replicas, one finger of each device
XMR1 rcs rcs VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ one finger of XMCS
XRG1 rcs gcs VSS rppd w=0.5u l=40u b=0 $ 20 kohm keeps the gate off the replica
XMR2 rcg rcg rsrc VSS sg13_lv_nmos w=0.5u l=0.13u $ one finger of XMCG
XRR2 rsrc VSS VSS rppd w=0.625u l=2.2u b=0 $ the shunt at 1/16 width
XRG2 rcg gcg VSS rppd w=0.5u l=40u b=0 $ 20 kohm
XCG gcg VSS cap_cmim w=30u l=30u $ ac ground for the cg gate
.ends balun
