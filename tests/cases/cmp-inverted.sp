* cmp-inverted: stand-in comparator of the wrong sense: out high when inp < inn (as cmp-rc
* otherwise, with a fixed 50 kOhm: 1 ns into the bench's cload)
.subckt comparator vdd vss inp inn out en
bdec x vss v = v(en, vss) > 0.5*v(vdd, vss) ? 0.5*v(vdd, vss)*(1 + tanh(v(inn, inp)/0.1m)) : 0
rout x out 50k
.ends
