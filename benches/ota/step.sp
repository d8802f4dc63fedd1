* step: slew rate of the unity-gain follower, input step vlo -> vhi -> vlo, 2 pF load
* The slope of each output edge between 20% and 80% of the step (Operational Amplifier,
* section IV: slew rate). Prints slew_vus for the rising edge, then for the falling edge
* (each judged by the specification), slew_rise_vus and slew_fall_vus (the same two values
* under their own names), and overshoot_pct of the rising edge.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 pulse({vlo} {vhi} 1u 1n 1n 4u 10u)
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vlo}
.csparam vlo={vlo}
.csparam vhi={vhi}
.control
tran 2n 10u
let v20 = vlo + 0.2*(vhi - vlo)
let v80 = vlo + 0.8*(vhi - vlo)
meas tran t20_rise_s when v(out)=$&v20 rise=1 from=1u to=5u
meas tran t80_rise_s when v(out)=$&v80 rise=1 from=1u to=5u
meas tran t80_fall_s when v(out)=$&v80 fall=1 from=5u to=10u
meas tran t20_fall_s when v(out)=$&v20 fall=1 from=5u to=10u
meas tran vmax_v max v(out) from=1u to=5u
let slew_rise_vus = (v80 - v20)/(t80_rise_s - t20_rise_s)/1e6
let slew_fall_vus = (v80 - v20)/(t20_fall_s - t80_fall_s)/1e6
let overshoot_pct = 100*(vmax_v - vhi)/(vhi - vlo)
echo "slew_vus = $&slew_rise_vus"
echo "slew_vus = $&slew_fall_vus"
echo "slew_rise_vus = $&slew_rise_vus"
echo "slew_fall_vus = $&slew_fall_vus"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
