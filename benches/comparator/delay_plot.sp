* delay_plot: the comparator's delay against the input common mode and against the overdrive
* Not a bench of the specification (no row reads it): the datasheet's plots (python -m bowgm
* datasheet comparator runs it at tt on the extracted netlist). One transient a point, en high
* from the start, out loaded by {cload}; inn is the held input, inp the moving one.
* 1. Common mode: the ramp bench's run (ramp.sp) with inn held at five values from vlo to vhi
*    in equal steps: inp = inn - 30 mV until the ramp starts, then rising at {slope}, crossing
*    inn at tx = 2 us. ramp_delay_ns: the first upward crossing of vdd/2 by out in the window
*    [tx - 1 us, tx + 2 us] (linear between time points, rounded to 1 ps), minus tx; 2000
*    (the window after tx) where out does not rise in it. Prints inn_v and ramp_delay_ns.
* 2. Overdrive: inn at the middle of the span, inp 30 mV below it (out low, from the operating
*    point) until ts = 100 ns, then stepped in 0.1 ns to inn + od, for od = 1, 2, 5, 10, 20 and
*    50 mV. step_delay_ns: from the instant inp crosses inn on the edge until out first crosses
*    vdd/2 upward (linear between time points, at most 0.1 ns apart, rounded to 1 ps); 2000
*    where out does not rise within 2 us. Prints overdrive_mv and step_delay_ns.
.param tx=2u tend=4.01u ts=100n tedge=0.1n tstop=2.11u
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {vlo}
vramp inp inn pwl(0 -30m {tx - 30m/slope} -30m {tend} {(tend - tx)*slope})
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.nodeset v(out)=0
.csparam vdd={vdd}
.csparam vlo={vlo}
.csparam vhi={vhi}
.csparam tx={tx}
.csparam tend={tend}
.csparam ts={ts}
.csparam tedge={tedge}
.csparam tstop={tstop}
.control
* vectors made before the first analysis (the const plot) are seen from every run's plot
let window = 2000
let k = 0
let vin = 0
let vmid = (vlo + vhi)/2
let tse = ts + tedge
let od = 0
let tin = 0
repeat 5
  let vin = vlo + k*(vhi - vlo)/4
  alter vinn dc = $&vin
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
  let up = (a lt th) and (b ge th) and (tc ge tx - 1u) and (tc le tx + 2u)
  let delay = window
  if vecmax(up) > 0
    let delay = floor((vecmin(tc*up + 1*(1 - up)) - tx)*1e12 + 0.5)/1000
  end
  echo "inn_v = $&vin"
  echo "ramp_delay_ns = $&delay"
  let k = k + 1
end
alter vinn dc = $&vmid
foreach od_mv 1 2 5 10 20 50
  let od = $od_mv*1e-3
  alter @vramp[pwl] = [ 0 -0.03 $&ts -0.03 $&tse $&od ]
  tran 0.1n $&tstop
  let th = vdd/2
  let tin = ts + tedge*0.03/(0.03 + od)
  let n = length(time)
  let last = n - 1
  let prev = n - 2
  let ta = time[0,prev]
  let tb = time[1,last]
  let a = v(out)[0,prev]
  let b = v(out)[1,last]
  let flat = abs(b - a) lt 1u
  let tc = ta + (th - a)*(tb - ta)/(b - a + flat)
  let up = (a lt th) and (b ge th) and (tc ge tin)
  let delay = window
  if vecmax(up) > 0
    let delay = floor((vecmin(tc*up + 1*(1 - up)) - tin)*1e12 + 0.5)/1000
  end
  echo "overdrive_mv = $od_mv"
  echo "step_delay_ns = $&delay"
end
.endc
.end
