* adc8-standin: behavioural stand-in of the adc8 cell (no kit models), for the smoke deck
* benches/adc8/smoke.sp and its test tests/test_adc8_smoke.py. Ports as the cell's.
* Ramp: an inner node "ramp" on 1 pF, held at vstart through 100 Ohm while rst is high
*   (above vdd/2), charged at {adc8_slope} V/s (a current of adc8_slope x 1 pF from vss) while
*   rst is low and en high: it starts at vstart when rst falls through vdd/2. A 1 TOhm leak
*   to vstart gives the node a DC path (0.4 pA at 0.4 V above vstart: 3 ppm of the charge).
* Comparator: a tanh 0.1 mV wide about ramp = vin drives cmp through 1 kOhm into 1 pF, so cmp
*   crosses vdd/2 1 ns x ln 2 after the ramp passes vin; cmp is held at vss while en is low.
* Supply: {adc8_idd} drawn from vdd while en is high, nothing while it is low; no other
*   current flows in vdd, so the charge from vdd between the en edges is adc8_idd times the
*   time between them.
.subckt adc8 vdd vss vstart vin rst en cmp
bchg vss ramp i = (v(rst, vss) < 0.5*v(vdd, vss) && v(en, vss) > 0.5*v(vdd, vss)) ? {adc8_slope}*1p : 0
cramp ramp vss 1p
rleak ramp vstart 1e12
bhold ramp vstart i = v(rst, vss) > 0.5*v(vdd, vss) ? v(ramp, vstart)/100 : 0
bdec x vss v = v(en, vss) > 0.5*v(vdd, vss) ? 0.5*v(vdd, vss)*(1 + tanh(v(ramp, vin)/0.1m)) : 0
rout x cmp 1k
cout cmp vss 1p
bdd vdd vss i = v(en, vss) > 0.5*v(vdd, vss) ? {adc8_idd} : 0
.ends
