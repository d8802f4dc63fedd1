* model_enable: en 1-0-1 of the follower at vcm, power-down output voltage and enable-to-settle time
* A deck of the side-by-side comparison of views/ota.va with the transistors (architecture 5.8;
* design review R2-2: a model that ignores en must fail here). en is high from the start (the
* follower sits at vcm), falls at 1 us, and rises again at 6 us. The 5 us low interval is the
* power-down of architecture 2.3: out pulled to vss. vpd_v = v(out) at 5.99 us, the end of it;
* von_v = v(out) at 0.99 us, before the fall. The settle time after the second rising edge is
* measured as benches/ota/enable.sp measures it: final = v(out) 10 us after the edge, settle = last
* time |v(out) - final| > 1% of final, counted only if out reached vcm/2 after the edge and final
* lies within 1% of v(inp), else the 10 us window.
* Prints von_v, vpd_v, settle_us, final_v, reached (1 or 0), final_ok (1 or 0).
vsup vdd 0 {vdd}
ven en 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 6u 0 6.001u {vdd})
vin inp 0 {vcm}
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.csparam vcm={vcm}
.control
tran 2n 16u
linearize v(out) v(inp)
meas tran von_v find v(out) at=0.99u
meas tran vpd_v find v(out) at=5.99u
let last = length(time) - 1
let final_v = v(out)[last]
let vin_v = v(inp)[last]
let after = time ge 6u
let vmax_v = vecmax(v(out)*after)
let outside = abs(v(out) - final_v) gt 0.01*abs(final_v)
let tlast_s = vecmax(time*outside*after)
let reached = vmax_v ge vcm/2
let final_ok = abs(final_v - vin_v) le 0.01*abs(vin_v)
let settle_us = 10
if reached and final_ok
  let settle_us = max(tlast_s - 6u, 0)*1e6
end
echo "von_v = $&von_v"
echo "vpd_v = $&vpd_v"
echo "settle_us = $&settle_us"
echo "final_v = $&final_v"
echo "reached = $&reached"
echo "final_ok = $&final_ok"
.endc
.end
