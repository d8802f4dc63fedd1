* int-ideal: stand-in integrator for the tests of benches/integrator (no kit models). Node q is an
* ideal integrator (1 pF). With en high and rst low it charges at {int_slope} V/s; with rst high
* it relaxes to vstart, and with en low to vss, in the time constant {int_tau}. out = q +
* {int_offset} x (en's level): a start offset while enabled; out is a voltage source, so the
* bench's cload does not load it. en and rst act in proportion to their level over vdd, so a 1 ns
* edge acts as a step at its middle: the ramp starts at rst's mid-edge, and q relaxes from 0 to
* vstart as from a step at en's mid-edge, entering vstart's 1% band tau ln(vstart/(0.01 vstart +
* offset)) later. Current from vdd: {int_idd} ramping, {int_ihold} held by rst, {int_ipd} with en low.
.subckt integrator vdd vss vstart rst out en
bon kon vss v = min(max(v(en, vss)/v(vdd, vss), 0), 1)
bhold khold vss v = min(max(v(rst, vss)/v(vdd, vss), 0), 1)
cq q vss 1p
bq vss q i = 1p*(v(kon, vss)*(1 - v(khold, vss))*{int_slope} + (v(kon, vss)*v(khold, vss)*v(vstart, vss) - min(v(khold, vss) + 1 - v(kon, vss), 1)*v(q, vss))/{int_tau})
bout out vss v = v(q, vss) + v(kon, vss)*{int_offset}
bdd vdd vss i = v(kon, vss)*((1 - v(khold, vss))*{int_idd} + v(khold, vss)*{int_ihold}) + (1 - v(kon, vss))*{int_ipd}
.ends
