vsup vdd 0 {vdd}
xbias vdd 0 ib_balun ib_lobuf ib_core ib_atrim ib_diffamp bias
ratrim ib_atrim 0 40k
ramp ib_diffamp 0 40k

* lo source, 50 ohm, -10 dBm available
vlo los 0 dc 0 sin(0 0.2 2.4g) ac 1
rlo los lo 50
xbalun vdd 0 lo lobp lobn ib_balun balun

* trim code
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0
vt4 t4 0 dc 0
vt5 t5 0 dc 0
vt6 t6 0 dc 0
rt0 t0 ptrim0 1k
rt1 t1 ptrim1 1k
rt2 t2 ptrim2 1k
rt3 t3 ptrim3 1k
rt4 t4 ptrim4 1k
rt5 t5 ptrim5 1k
rt6 t6 ptrim6 1k
xdut vdd 0 lobp lobn outp outn ptrim0 ptrim1 ptrim2 ptrim3 ptrim4 ptrim5 ptrim6 ib_lobuf lobuf

* combiner and detectors as load, outputs at the amplifier's virtual grounds
xcore vdd 0 outp outn rf vga vgb ib_core core
rrf rf 0 50
vga vga 0 {vdd/2 + 0.15}
vgb vgb 0 {vdd/2 + 0.15}
