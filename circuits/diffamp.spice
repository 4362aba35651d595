.subckt diffamp_ota VDD VSS INA INB OUTP OUTN CMIN IBIAS

* bias
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 10 uA diode, keeps the pin above 0.3 V at fast_cold
XRR1 VDD cref VSS rppd w=0.5u l=67u $ 35 k, cref at 0.65 vdd like the sense node
XRR2 cref VSS VSS rppd w=0.5u l=125u $ 65 k, 12 uA in the ladder
XCR1 VDD cref cap_cmim w=10.3u l=10.3u $ 0.16 pF, without it the cm margin at fast_cold falls to 46 deg
XCR2 cref VSS cap_cmim w=7.6u l=7.6u $ 85 fF, same ratio as the ladder

* input level shift
* The inputs are lifted 120 mV above the output level by a current through r_f, because
* the nmos pair has no tail headroom at vdd/2 on a 1.08 V supply.
XMB1 bp IBIAS VSS VSS sg13_lv_nmos w=4u l=2u ng=1 $ 10 uA into the pmos diode
XMB2 bp bp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 $ long unit for matched shift sources
XML1 INA bp VDD VDD sg13_lv_pmos w=12u l=4u ng=2 $ 30 uA, 48 um2 for about 0.4 mV at the output
XML2 INB bp VDD VDD sg13_lv_pmos w=12u l=4u ng=2 $ 30 uA, 48 um2 for about 0.4 mV at the output

* input stage
XM5 tail IBIAS VSS VSS sg13_lv_nmos w=124u l=2u ng=31 $ 300 uA, one finger over 30x to center the cmfb pair
XM1 d1a INA tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ 20 um2 for 1.2 mV offset, weak inversion
XM2 d1b INB tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ 20 um2 for 1.2 mV offset, weak inversion
XM8 d1a cmg VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 $ 150 uA, 3x the cmfb diode, no fixed share
XM9 d1b cmg VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6 $ 150 uA, 3x the cmfb diode, no fixed share

* common-mode start-up
* XM3 and XM4 take the tail whenever the inputs sit below the start level, and the cmfb then
* turns the loads off. The level is a copy of the bias diode plus about 0.1 V, so it conducts
* from a low supply on and still sits 0.13 V under the inputs at ss, -20 C and 1.08 V. A gate
* at vdd/2 left a second dc state, with the outputs near 0.1 V, up to a supply of 0.85 V.
XRU1 VDD start VSS rppd w=0.5u l=115u $ 60 k, 9 uA at 1.08 V
XMU start start start_source VSS sg13_lv_nmos w=4u l=2u ng=1 $ copy of XMB0, so the level tracks the threshold
XRU2 start_source VSS VSS rppd w=0.5u l=19u $ 10 k, about 0.1 V above the diode
XM3 d1a start tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ as wide as the pair, so they carry the whole tail at start-up
XM4 d1b start tail VSS sg13_lv_nmos w=40u l=0.5u ng=8 $ as wide as the pair, so they carry the whole tail at start-up

* output stage
XM15 OUTP d1b VDD VDD sg13_lv_pmos w=96u l=0.2u ng=16 $ 750 uA, wide for a low vsg so the pair keeps drain headroom
XM16 OUTN d1a VDD VDD sg13_lv_pmos w=96u l=0.2u ng=16 $ 750 uA, wide for a low vsg so the pair keeps drain headroom
XM17 OUTP IBIAS VSS VSS sg13_lv_nmos w=136u l=0.5u ng=34 $ 750 uA, shorter than the diode to save drain area
XM18 OUTN IBIAS VSS VSS sg13_lv_nmos w=136u l=0.5u ng=34 $ 750 uA, shorter than the diode to save drain area

* miller compensation
XRZ1 d1b zb VSS rppd w=2u l=3u $ 430 ohm, zero moved into the left half plane
XRZ2 d1a za VSS rppd w=2u l=3u $ 430 ohm, zero moved into the left half plane
XCC1 zb OUTP cap_cmim w=20u l=20u $ 0.6 pF
XCC2 za OUTN cap_cmim w=20u l=20u $ 0.6 pF

* cmfb amplifier
* At ss, 85 C and 1.08 V the bias current is near 13 uA and the diode XM12 leaves about 0.36 V for XM10 and
* XM14, so XM14 loses part of its ratio there. XM10 and XM11 are wide to lower their gate voltage.
XM14 ctail IBIAS VSS VSS sg13_lv_nmos w=42u l=2u ng=10 $ 105 uA, 5% over the ratio centers the output level hot and cold
XM10 cmg CMIN ctail VSS sg13_lv_nmos w=12u l=1u ng=3 $ 1.5x for a low vgs, wider costs cm margin at fast_cold
XM11 cmr cref ctail VSS sg13_lv_nmos w=12u l=1u ng=3 $ 1.5x for a low vgs, wider costs cm margin at fast_cold
XM12 cmg cmg VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 50 uA diode, small mirror ratio keeps its pole far above the cm crossover
XM13 cmr cmr VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 $ 50 uA dummy diode for balance

.ends diffamp_ota

.subckt diffamp_sense VDD VSS OUTP OUTN SENSE

* The sense node takes half the output common mode, which halves the cm loop gain, and sits at
* 0.65 vdd. At 3/4 vdd the cmfb pair left its diode load no headroom at ss, 85 C and 1.08 V,
* and the amplifier settled with its outputs near 0.17 V.
XRS1 OUTP SENSE VSS rppd w=0.5u l=60u $ 31 k, light load next to r_f
XRS2 OUTN SENSE VSS rppd w=0.5u l=60u $ 31 k, light load next to r_f
XRS3 VDD SENSE VSS rppd w=0.5u l=37.3u $ 19.4 k
XRS4 SENSE VSS VSS rppd w=0.5u l=149u $ 77.5 k, with XRS3 puts the sense node at 0.65 vdd
XCS1 OUTP SENSE cap_cmim w=8u l=8u $ 0.1 pF bypass, keeps the divider flat
XCS2 OUTN SENSE cap_cmim w=8u l=8u $ 0.1 pF bypass, keeps the divider flat
XCS3 VDD SENSE cap_cmim w=10.3u l=10.3u $ 0.16 pF, same ratios as the divider
XCS4 SENSE VSS cap_cmim w=5.2u l=5.2u $ 40 fF

.ends diffamp_sense

.subckt diffamp_feedback VSS INA INB SUMA SUMB OUTP OUTN

* transimpedance
XRF1 SUMA OUTP VSS rppd w=2u l=30.5u $ 4 k transimpedance
XRF2 SUMB OUTN VSS rppd w=2u l=30.5u $ 4 k transimpedance
XCF1 SUMA OUTP cap_cmim w=31.6u l=31.6u $ 1.5 pF, 27 MHz pole with r_f
XCF2 SUMB OUTN cap_cmim w=31.6u l=31.6u $ 1.5 pF, 27 MHz pole with r_f

* lo filter ahead of the virtual grounds
XCV1 INA VSS cap_cmim w=51.6u l=51.6u $ 4 pF at the pin
XCV2 INB VSS cap_cmim w=51.6u l=51.6u $ 4 pF at the pin
XCV3 INA INB cap_cmim w=51.6u l=51.6u $ 4 pF across, worth 8 pF a side for the antiphase lo current
XRV1 INA SUMA VSS rppd w=4u l=2.8u $ 200 ohm, corner near 130 MHz with the pin capacitance
XRV2 INB SUMB VSS rppd w=4u l=2.8u $ 200 ohm, corner near 130 MHz with the pin capacitance
XCV4 SUMA VSS cap_cmim w=36.5u l=36.5u $ 2 pF at the virtual ground
XCV5 SUMB VSS cap_cmim w=36.5u l=36.5u $ 2 pF at the virtual ground

.ends diffamp_feedback

.subckt diffamp VDD VSS INA INB OUTP OUTN IBIAS
XA VDD VSS suma sumb OUTP OUTN cm IBIAS diffamp_ota
XS VDD VSS OUTP OUTN cm diffamp_sense
XF VSS INA INB suma sumb OUTP OUTN diffamp_feedback
.ends diffamp
