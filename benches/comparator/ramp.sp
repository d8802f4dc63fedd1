* ramp: delay of the comparator under the converter's ramp, at each end of the span
* Two transients in one deck: inn held at vlo, then at vhi. inp = inn + vramp: 30 mV below
* inn (architecture 12.2) until the ramp starts, then rising at {slope}, so that it crosses
* inn at tx = 2 us in both runs. en is high from the start: each transient starts from the
* operating point with out low, and 1 us of that hold lies before the window
* [tx - 1 us, tx + 2 us] in which everything is read. Time points at most 1 ns apart.
* delay_ns: the first upward crossing of vdd/2 by out in the window (linear between time
*   points, rounded to 1 ps), minus tx. A crossing before tx gives a negative delay: an offset
*   of 1 mV moves it by 1 mV / slope, 10 ns at 0.1 V/us. Where out does not rise in the
*   window the deck prints 2000, the window after tx, which fails the row.
* transitions: crossings of vdd/2 by out, either way, in the window: 1 for one clean
*   decision, more for a chattering output, 0 for one that stays put.
* spread_ns: the larger delay minus the smaller; 2000 where either run did not rise.
* Prints delay_ns, transitions (inn at vlo), delay_ns, transitions (inn at vhi), spread_ns.
.param tx=2u tend=4.01u
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {vlo}
vramp inp inn pwl(0 -30m {tx - 30m/slope} -30m {tend} {(tend - tx)*slope})
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.nodeset v(out)=0
.csparam vdd={vdd}
.csparam vhi={vhi}
.csparam tx={tx}
.csparam tend={tend}
.control
let window = 2000
let delays = 0*vector(2)
let rose = 0*vector(2)
let run = 0
repeat 2
  if run = 1
    alter vinn dc = $&vhi
  end
  tran 1n $&tend
  let th = vdd/2
  let n = length(time)
  let last = n - 1
  let prev = n - 2
  * each step between time points: its ends, and where it crosses vdd/2
  let ta = time[0,prev]
  let tb = time[1,last]
  let a = v(out)[0,prev]
  let b = v(out)[1,last]
  let flat = abs(b - a) lt 1u
  let tc = ta + (th - a)*(tb - ta)/(b - a + flat)
  let inwin = (tc ge tx - 1u) and (tc le tx + 2u)
  let cross = ((a lt th) ne (b lt th)) and inwin
  let up = (a lt th) and (b ge th) and inwin
  let transitions = floor(mean(cross)*length(cross) + 0.5)
  let delay = window
  if vecmax(up) > 0
    let delay = floor((vecmin(tc*up + 1*(1 - up)) - tx)*1e12 + 0.5)/1000
    let rose[run] = 1
  end
  let delays[run] = delay
  echo "delay_ns = $&delay"
  echo "transitions = $&transitions"
  let run = run + 1
end
let spread = window
if rose[0] and rose[1]
  let spread = abs(delays[0] - delays[1])
end
echo "spread_ns = $&spread"
.endc
.end
