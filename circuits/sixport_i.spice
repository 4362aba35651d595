.include bias.spice
.include balun.spice
.include lobuf.spice
.include core.spice
.include atrim.spice
.include diffamp.spice

.subckt sixport_i VDD VSS LO RF OUTP OUTN PTRIM0 PTRIM1 PTRIM2 PTRIM3 PTRIM4 PTRIM5 PTRIM6
+ ATRIM0 ATRIM1 ATRIM2 ATRIM3 ATRIM4 ATRIM5 ATRIM6

XBIAS VDD VSS ib_balun ib_lobuf ib_core ib_atrim ib_diffamp bias
XBALUN VDD VSS LO lobp lobn ib_balun balun
XLOBUF VDD VSS lobp lobn lop lon PTRIM0 PTRIM1 PTRIM2 PTRIM3 PTRIM4 PTRIM5 PTRIM6 ib_lobuf lobuf
XCORE VDD VSS lop lon RF vga vgb ib_core core
XATRIM VDD VSS vga vgb ATRIM0 ATRIM1 ATRIM2 ATRIM3 ATRIM4 ATRIM5 ATRIM6 ib_atrim atrim
XAMP VDD VSS vga vgb OUTP OUTN ib_diffamp diffamp

* estimated wire loads
XWLOBP lobp VSS cparasitic c=15f $ 60 um to lobuf
XWLOBN lobn VSS cparasitic c=15f
XWLOP lop VSS cparasitic c=15f $ 60 um to the core
XWLON lon VSS cparasitic c=15f
XWVGA vga VSS cparasitic c=30f $ 120 um to the amplifier
XWVGB vgb VSS cparasitic c=30f
XWIB1 ib_balun VSS cparasitic c=20f
XWIB2 ib_lobuf VSS cparasitic c=20f
XWIB3 ib_core VSS cparasitic c=20f
XWIB4 ib_atrim VSS cparasitic c=20f
XWIB5 ib_diffamp VSS cparasitic c=20f
.ends sixport_i
