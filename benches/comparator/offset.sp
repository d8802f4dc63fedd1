* offset: input offset of the comparator at the middle of the span
* inn at (vlo + vhi)/2; inp = inn + vdif, swept up. The trip is where out first crosses vdd/2
* upward as inp rises (linear between sweep points); vos_mv = v(inp) - v(inn) there, rounded
* to 0.1 uV: positive where inp must exceed inn by that much to turn out high. A coarse sweep
* (+-50 mV, 10 sigma at the 5 mV row, 1 mV steps) finds the trip, a fine one (+-1 mV about
* it, 10 uV steps, a hundredth of the 0.1 mV that a sigma is read to) measures it: 300 points
* in all, for 30 samples on the extracted netlist. signoff runs the deck over fixed-seed mismatch samples for the
* sigma; with no mismatch it is the systematic offset. A run whose out never crosses vdd/2
* upward in a sweep prints an error line and no vos_mv: the run is void, never a figure.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {(vlo + vhi)/2}
vdif inp inn 0
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.csparam vdd={vdd}
.control
let th = vdd/2
let found = 0
let lo = -50m
let hi = 50m
let step = 1m
repeat 2
  dc vdif $&lo $&hi $&step
  let x = v(inp) - v(inn)
  let n = length(x)
  let last = n - 1
  let prev = n - 2
  let xa = x[0,prev]
  let xb = x[1,last]
  let a = v(out)[0,prev]
  let b = v(out)[1,last]
  let flat = abs(b - a) lt 1u
  let xc = xa + (th - a)*(xb - xa)/(b - a + flat)
  let up = (a lt th) and (b ge th)
  let found = vecmax(up)
  if found = 0
    break
  end
  let trip = vecmin(xc*up + 1*(1 - up))
  let lo = trip - 1m
  let hi = trip + 1m
  let step = 10u
end
if found = 0
  echo "Error: offset: out never crosses vdd/2 upward in the sweep of inp from $&lo to $&hi V about inn"
else
  let vos_mv = floor(trip*1e7 + 0.5)/1e4
  echo "vos_mv = $&vos_mv"
end
.endc
.end
