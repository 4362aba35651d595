.subckt lobuf_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ static level, near minimum size
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lobuf_inv

* one binary slice of n units
.subckt lobuf_slice VDD VSS OUTP OUTN DIRP DIRN LAGP LAGN NBIAS PTRIM n=1
XI1 VDD VSS PTRIM ptrimb lobuf_inv
XI2 VDD VSS ptrimb ptrimd lobuf_inv

XMT tail NBIAS VSS VSS sg13_lv_nmos w={3u*n} l=1u ng={n} $ 15 uA a unit, 1.5x the ibias diode

* tail steering
XMSD srcd ptrimb tail VSS sg13_lv_nmos w={1u*n} l=0.13u ng={n} $ about 20 mV drop at vgs 0.9 V
XMSL srcl ptrimd tail VSS sg13_lv_nmos w={1u*n} l=0.13u ng={n}

* direct and lagged pairs
XMD1 OUTN DIRP srcd VSS sg13_lv_nmos w={0.15u*n} l=0.13u ng={n} $ 50 uA/um keeps the gate load low
XMD2 OUTP DIRN srcd VSS sg13_lv_nmos w={0.15u*n} l=0.13u ng={n}
XML1 OUTN LAGP srcl VSS sg13_lv_nmos w={0.15u*n} l=0.13u ng={n}
XML2 OUTP LAGN srcl VSS sg13_lv_nmos w={0.15u*n} l=0.13u ng={n}
.ends lobuf_slice

.subckt lobuf VDD VSS INP INN OUTP OUTN PTRIM0 PTRIM1 PTRIM2 PTRIM3 PTRIM4 PTRIM5 PTRIM6 IBIAS

* bias
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1 $ 5 uA/um, unit tail is 1.5x
XMB1 pbias IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMB2 pbias pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
XMB3 vbias pbias VDD VDD sg13_lv_pmos w=6u l=0.5u ng=3 $ 15 uA into the replica

* gate bias replica
* The replica device runs at the pair density over a resistor, so the tails keep about 0.3 V of headroom
* while vgs moves over the corners.
XMR vbias vbias vrep VSS sg13_lv_nmos w=0.3u l=0.13u ng=2 $ two unit fingers at 7.5 uA each
XRR vrep VSS VSS rppd w=0.5u l=38u $ 20 kohm, 0.3 V at 15 uA

* input coupling and gate bias
* Bottom plates face the balun so their parasitic is not on the gates.
XCCP gdirp INP cap_cmim w=26u l=26u $ 1 pF, well above the gate node load
XCCN gdirn INN cap_cmim w=26u l=26u
XRBP vbias gdirp VSS rppd w=0.5u l=38u $ 20 kohm, high-pass near 8 MHz
XRBN vbias gdirn VSS rppd w=0.5u l=38u

* rc lag
XRLP gdirp glagp VSS rppd w=2u l=2.4u $ 340 ohm, 12 deg lag at 0.9 GHz with cap and lagged gates
XRLN gdirn glagn VSS rppd w=2u l=2.4u
XCLP glagp VSS cap_cmim w=7.3u l=7.3u $ 80 fF, large against the code-dependent gate load
XCLN glagn VSS cap_cmim w=7.3u l=7.3u

* slices
XS0 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM0 lobuf_slice n=1
XS1 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM1 lobuf_slice n=2
XS2 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM2 lobuf_slice n=4
XS3 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM3 lobuf_slice n=8
XS4 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM4 lobuf_slice n=16
XS5 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM5 lobuf_slice n=32
XS6 VDD VSS OUTP OUTN gdirp gdirn glagp glagn IBIAS PTRIM6 lobuf_slice n=64

* loads
XRDP VDD OUTP VSS rppd w=4u l=2.2u $ 160 ohm, gain near 1 at -10 dBm
XRDN VDD OUTN VSS rppd w=4u l=2.2u
.ends lobuf
