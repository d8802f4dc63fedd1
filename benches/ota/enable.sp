* enable: enable-to-settle time of the follower from the power-down state
* Input at vcm; en rises at 1 us after a power-down long enough to set the pulls' state
* (out at vss, n1 at vdd, bias gates at vss: architecture 2.3), so the time includes the
* bias start-up and the slewing from 0 V. final = v(out) at the end of a 10 us window after
* the edge (5 x the specification's limit); the settle time is the last time
* |v(out) - final| > 1% of final, from the edge. Design review DR-3: it counts only if the
* output reached vcm/2 after the edge and final lies within 1% of v(inp); otherwise the deck
* prints the window length, 10 us, which fails the row.
* A second run holds en high from the start (nothing to settle: about zero, a check of the
* method, architecture 7). Prints settle_us, final_v, reached (1 or 0), final_ok (1 or 0),
* then settle_held_us.
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vin inp 0 {vcm}
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.csparam vcm={vcm}
.csparam vdd={vdd}
.control
set held = 0
repeat 2
  if $held = 1
    alter @ven[pwl] = [ 0 $&vdd 11u $&vdd ]
  end
  tran 2n 11u
  linearize v(out) v(inp)
  let last = length(time) - 1
  let final_v = v(out)[last]
  let vin_v = v(inp)[last]
  let after = time ge 1u
  let vmax_v = vecmax(v(out)*after)
  let outside = abs(v(out) - final_v) gt 0.01*abs(final_v)
  let tlast_s = vecmax(time*outside*after)
  let reached = vmax_v ge vcm/2
  let final_ok = abs(final_v - vin_v) le 0.01*abs(vin_v)
  let settle = 10
  if reached and final_ok
    let settle = max(tlast_s - 1u, 0)*1e6
  end
  if $held = 0
    echo "settle_us = $&settle"
    echo "final_v = $&final_v"
    echo "reached = $&reached"
    echo "final_ok = $&final_ok"
  else
    echo "settle_held_us = $&settle"
  end
  set held = 1
end
.endc
.end
