* static trim codes, each pin through 1 kohm as the register will drive it
.subckt trim_pins P0 P1 P2 P3 P4 P5 P6 A0 A1 A2 A3 A4 A5 A6 params: ptrim=64 atrim=64
VP0 sp0 0 {vdd*(floor(ptrim/1)-2*floor(ptrim/2))}
VP1 sp1 0 {vdd*(floor(ptrim/2)-2*floor(ptrim/4))}
VP2 sp2 0 {vdd*(floor(ptrim/4)-2*floor(ptrim/8))}
VP3 sp3 0 {vdd*(floor(ptrim/8)-2*floor(ptrim/16))}
VP4 sp4 0 {vdd*(floor(ptrim/16)-2*floor(ptrim/32))}
VP5 sp5 0 {vdd*(floor(ptrim/32)-2*floor(ptrim/64))}
VP6 sp6 0 {vdd*(floor(ptrim/64)-2*floor(ptrim/128))}
RP0 sp0 P0 1k
RP1 sp1 P1 1k
RP2 sp2 P2 1k
RP3 sp3 P3 1k
RP4 sp4 P4 1k
RP5 sp5 P5 1k
RP6 sp6 P6 1k
VA0 sa0 0 {vdd*(floor(atrim/1)-2*floor(atrim/2))}
VA1 sa1 0 {vdd*(floor(atrim/2)-2*floor(atrim/4))}
VA2 sa2 0 {vdd*(floor(atrim/4)-2*floor(atrim/8))}
VA3 sa3 0 {vdd*(floor(atrim/8)-2*floor(atrim/16))}
VA4 sa4 0 {vdd*(floor(atrim/16)-2*floor(atrim/32))}
VA5 sa5 0 {vdd*(floor(atrim/32)-2*floor(atrim/64))}
VA6 sa6 0 {vdd*(floor(atrim/64)-2*floor(atrim/128))}
RA0 sa0 A0 1k
RA1 sa1 A1 1k
RA2 sa2 A2 1k
RA3 sa3 A3 1k
RA4 sa4 A4 1k
RA5 sa5 A5 1k
RA6 sa6 A6 1k
.ends trim_pins
