* cmp-wake-dip: stand-in comparator whose output rises, falls back and rises again on waking.
* Node s follows en through 10 MOhm into 20 fF (200 ns); out is high while s lies between
* 0.2 and 0.4 vdd and above 0.6 vdd, through 50 kOhm into the bench's cload (1 ns): after the
* en edge out rises at 200 ns ln(1/0.8) = 44.6 ns, falls at 200 ns ln(1/0.6) = 102.2 ns and
* rises for good at 200 ns ln(1/0.4) = 183.3 ns.
.subckt comparator vdd vss inp inn out en
rs en s 10meg
cs s vss 20f
bdec x vss v = (v(s, vss) > 0.2*v(vdd, vss) && v(s, vss) < 0.4*v(vdd, vss)) || v(s, vss) > 0.6*v(vdd, vss) ? v(vdd, vss) : 0
rout x out 50k
.ends
