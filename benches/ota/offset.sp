* offset: input offset of the unity-gain follower at vcm
* vos_mv = v(out) - v(inp). signoff runs it over fixed-seed mismatch samples for the
* specification's sigma; at a corner without mismatch it is the systematic offset
* (Operational Amplifier, section II).
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 {vcm}
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
.end
