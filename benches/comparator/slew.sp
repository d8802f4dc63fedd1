* slew: the comparator's output edges under a large input step, for the proof (architecture
* 12.2): inn held at the middle of the span, inp stepped 100 mV over and back (1 ns edges),
* the enabled comparator settled before each edge. The slope of out between 20% and 80% of
* vdd on its first rising and first falling edge, in V/us (prints slew_rise_vus, then
* slew_fall_vus).
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {(vlo + vhi)/2}
vinp inp inn pwl(0 -0.1 1u -0.1 1.001u 0.1 2u 0.1 2.001u -0.1 3u -0.1)
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.nodeset v(out)=0
.csparam vsup_v={vdd}
.control
tran 0.05n 3u
* (the supply's value as vsup_v: the name vdd is the node's vector here)
let v20 = 0.2*vsup_v
let v80 = 0.8*vsup_v
meas tran tr1 when v(out)=$&v20 rise=1
meas tran tr2 when v(out)=$&v80 rise=1
meas tran tf1 when v(out)=$&v80 fall=1
meas tran tf2 when v(out)=$&v20 fall=1
let slew_rise_vus = (v80 - v20)/(tr2 - tr1)/1e6
let slew_fall_vus = (v80 - v20)/(tf2 - tf1)/1e6
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
.endc
.end
