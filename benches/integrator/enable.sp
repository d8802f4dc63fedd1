* enable: settle time of the integrator's output from the power-down state, rst held high
* rst is high throughout (the reset switch holds out at vstart once the cell is on). en is low
* from the start (the transient starts from the power-down operating point, out pulled to vss)
* and rises at ten = 1 us in 1 ns; the window is 6 us after the edge (3 x the 2 us limit), time
* points at most 5 ns apart.
* settle_us: from the edge until out stays within 1% of vstart: the last time out enters the
*   band |out - vstart| <= 0.01 vstart after the edge (linear between time points), 0 if out is
*   never outside it after the edge. It counts only if out ends the window inside the band (out
*   got there and stayed); else, as for a dead output, the deck prints 6, the window, which fails
*   the row.
* vend_v: out at the end of the window (judged by no row).
* Prints settle_us, then vend_v.
.param ten=1u tend=7u
vsup vdd 0 {vdd}
ven en 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
vst vstart 0 {vstart}
vrst rst 0 {vdd}
xint vdd 0 vstart rst out en integrator
cload out 0 {cload}
.nodeset v(out)=0
* the deck's node vstart is also a vector of each analysis: the values go by other names
.csparam ten_s={ten}
.csparam tend_s={tend}
.csparam vstart_v={vstart}
.control
tran 5n $&tend_s
let band = 0.01*vstart_v
let n = length(time)
let last = n - 1
let prev = n - 2
* each step between time points: its ends, and where |out - vstart| crosses the band's edge
let ta = time[0,prev]
let tb = time[1,last]
let a = abs(v(out)[0,prev] - vstart_v) - band
let b = abs(v(out)[1,last] - vstart_v) - band
let flat = abs(a - b) lt 1n
let tc = ta + a*(tb - ta)/(a - b + flat)
let enter = (a gt 0) and (b le 0) and (tc ge ten_s)
let settle = (tend_s - ten_s)*1e6
let vend_v = v(out)[last]
if b[prev] le 0
  let settle = 0
  if vecmax(enter) > 0
    let settle = (vecmax(tc*enter) - ten_s)*1e6
  end
end
echo "settle_us = $&settle"
echo "vend_v = $&vend_v"
.endc
.end
