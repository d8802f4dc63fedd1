* cmp-chatter: stand-in comparator that chatters: out is high for inp - inn between 0 and
* 2 mV, low between 2 and 4 mV, high above 4 mV, through 50 kOhm into the bench's cload (1 ns).
* Under a ramp of 0.1 V/us out rises at the crossing, falls 20 ns later and rises again 20 ns
* after that: three crossings of vdd/2.
.subckt comparator vdd vss inp inn out en
bdec x vss v = v(en, vss) > 0.5*v(vdd, vss) && v(inp, inn) > 0 && (v(inp, inn) < 2m || v(inp, inn) > 4m) ? v(vdd, vss) : 0
rout x out 50k
.ends
