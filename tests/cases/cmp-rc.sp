* cmp-rc: stand-in comparator for the tests of benches/comparator (no kit models). An ideal
* decision, a tanh 0.1 mV wide about inp - inn = {cmp_vos}, drives out through a resistance
* into the bench's {cload}. The resistance goes linearly from {cmp_rlo} at inn = vlo to
* {cmp_rhi} at inn = vhi, so the delay from the decision to vdd/2 at each end of the span is
* R cload ln 2, and out rises past 0.9 vdd R cload ln 10 after en rises. en low holds out at vss.
.subckt comparator vdd vss inp inn out en
bdec x vss v = v(en, vss) > 0.5*v(vdd, vss) ? 0.5*v(vdd, vss)*(1 + tanh((v(inp, inn) - {cmp_vos})/0.1m)) : 0
bres x out i = v(x, out)/({cmp_rlo} + ({cmp_rhi} - {cmp_rlo})*(v(inn, vss) - {vlo})/({vhi} - {vlo}))
.ends
