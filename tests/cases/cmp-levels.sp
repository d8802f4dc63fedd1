* cmp-levels: stand-in comparator with set output levels: out is {cmp_high_vlo} (inp > inn)
* or {cmp_low_vlo} (inp < inn) where inn lies below the middle of the span, {cmp_high_vhi}
* or {cmp_low_vhi} where it lies at or above it; 0 with en low. Through 50 kOhm (1 ns
* into the bench's cload).
.subckt comparator vdd vss inp inn out en
bdec x vss v = v(en, vss) < 0.5*v(vdd, vss) ? 0 : v(inn, vss) < ({vlo} + {vhi})/2 - 1m ? (v(inp, inn) > 0 ? {cmp_high_vlo} : {cmp_low_vlo}) : (v(inp, inn) > 0 ? {cmp_high_vhi} : {cmp_low_vhi})
rout x out 50k
.ends
