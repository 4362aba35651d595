.subckt combiner VDD VSS LOP LON RF S1 S2 NB

* gate coupling and bias
XCP GP LOP cap_cmim w=32u l=32u $ 1.5 pF, loses 7% to the gate load
XCN GN LON cap_cmim w=32u l=32u $ 1.5 pF, loses 7% to the gate load
XRP GP VG VSS rppd w=0.5u l=19u $ 10 kohm, 11 MHz corner with the coupling cap
XRN GN VG VSS rppd w=0.5u l=19u $ 10 kohm, 11 MHz corner with the coupling cap

* pair and degeneration
* M1 drives S2 and M2 drives S1, because the pair inverts the LO and S1 must carry +LO.
XM1 S2 GP SP VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ 1.9 mA per side, gm near 15 mS, input load near 100 fF with the miller part
XM2 S1 GN SN VSS sg13_lv_nmos w=48u l=0.13u ng=8 $ 1.9 mA per side, gm near 15 mS, input load near 100 fF with the miller part
XRD1 SP N VSS rppd w=4.2u l=0.5u $ 40 ohm, 1/gm_eff near 100 ohm per side
XRD2 SN N VSS rppd w=4.2u l=0.5u $ 40 ohm, 1/gm_eff near 100 ohm per side
XCR N RF cap_cmim w=58u l=58u m=2 $ 10 pF in two plates under the MIM area limit, 18 ohm at 0.9 GHz, bottom plate on the pin
XMT N NB VSS VSS sg13_lv_nmos w=180u l=0.2u ng=36 $ 3.75 mA at 0.22 V, 0.2 um for output resistance beside the 50 ohm node

* loads
XRL1 VDD S2 VSS rppd w=2u l=4.6u $ 620 ohm, near 330 ohm with the output resistances
XRL2 VDD S1 VSS rppd w=2u l=4.6u $ 620 ohm, near 330 ohm with the output resistances
XMP1 S2 PB VDD VDD sg13_lv_pmos w=68u l=0.26u ng=8 $ 1.1 mA, 0.26 um so that its output resistance and its length error weigh less in the load
XMP2 S1 PB VDD VDD sg13_lv_pmos w=68u l=0.26u ng=8 $ same as XMP1

* pmos reference
XMB1 PB NB VSS VSS sg13_lv_nmos w=1u l=0.13u $ 10 uA
XMB2 PB PB VDD VDD sg13_lv_pmos w=0.6u l=0.26u $ 10 uA diode, same length as the load sources
* PB is decoupled to VDD, because the load sources would otherwise follow the drains in common mode
* and take a quarter of the rf gain.
XCPB PB VDD cap_cmim w=36u l=36u $ 2 pF

* gate bias replica
XMB3 VG PB VDD VDD sg13_lv_pmos w=3u l=0.26u ng=1 $ 50 uA
XM1R VG VG SR VSS sg13_lv_nmos w=1.2u l=0.13u $ current density of the pair
XRSR SR VSS VSS rppd w=0.5u l=17.1u $ 9 kohm, degeneration drop plus tail headroom
.ends combiner
