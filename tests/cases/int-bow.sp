* int-bow: stand-in integrator whose ramp bows (no kit models). While rst is high the nodes p and q
* are held at vstart (10 ns); when rst falls, p ramps at {int_slope} V/s and q is charged at
* {int_slope} + 2 {int_curv} (p - vstart)/{int_slope}, so u after rst's mid-edge
* q = vstart + int_slope u + int_curv u^2 (a parabola of known curvature; both currents are linear in
* time, which the trapezoidal rule integrates exactly). out = q + {int_offset}, a voltage source.
* en is not used (the stand-in serves the ramp bench only).
.subckt integrator vdd vss vstart rst out en
bhold khold vss v = min(max(v(rst, vss)/v(vdd, vss), 0), 1)
cp p vss 1p
cq q vss 1p
bp vss p i = 1p*((1 - v(khold, vss))*{int_slope} + v(khold, vss)*v(vstart, p)/10n)
bq vss q i = 1p*((1 - v(khold, vss))*({int_slope} + 2*{int_curv}*v(p, vstart)/{int_slope}) + v(khold, vss)*v(vstart, q)/10n)
bout out vss v = v(q, vss) + {int_offset}
.ends
