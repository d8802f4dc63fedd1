* enable: settle time of the comparator's output from the power-down state
* Inputs vod apart at the middle of the span (inn at (vlo + vhi)/2, inp = inn + vod), so out
* should go high. en is low from the start (the transient starts from the power-down
* operating point: out held low) and rises at 1 us in 1 ns; the window is 3 us after the edge.
* settle_ns: from the edge until out stays above 0.9 vdd, the last upward crossing of 0.9 vdd
*   (linear between time points), 0 if out never falls below it after the edge. Where out ends
*   the window below 0.9 vdd the deck prints 3000, the window, which fails the row.
* vpd_v: the highest out before the edge (the power-down level; judged by no row).
* Prints settle_ns, then vpd_v.
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 1u 0 1.001u {vdd})
vinn inn 0 {(vlo + vhi)/2}
vdif inp inn {vod}
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.nodeset v(out)=0
.csparam vdd={vdd}
.control
tran 1n 4u
let th = 0.9*vdd
let n = length(time)
let last = n - 1
let prev = n - 2
let ta = time[0,prev]
let tb = time[1,last]
let a = v(out)[0,prev]
let b = v(out)[1,last]
let flat = abs(b - a) lt 1u
let tc = ta + (th - a)*(tb - ta)/(b - a + flat)
let up = (a lt th) and (b ge th) and (tb gt 1u)
let settle = 3000
if v(out)[last] ge th
  let settle = 0
  if vecmax(up) > 0
    let settle = (vecmax(tc*up) - 1u)*1e9
  end
end
let vpd = vecmax(v(out)*(time le 1u) - 10*(time gt 1u))
echo "settle_ns = $&settle"
echo "vpd_v = $&vpd"
.endc
.end
