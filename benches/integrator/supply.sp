* supply: current drawn from vdd by the integrator, ramping and powered down
* idd_ua: en high from the start, rst high until t0 = 1 us and falling there in 1 ns (as in
*   ramp.sp), so the transient starts from the operating point with out held at vstart. The
*   figure is the average current over the fixed window t0 + 0.5 us to t0 + 2.5 us, the trapezoid
*   sum over the time steps inside it over their length (steps at most 5 ns apart, so the steps
*   cover the window to within 5 ns at each end). At every slope the specification allows
*   (0.084 to 0.160 V/us) and a start error within its 5 mV, out passes vlo before t0 + 0.30 us
*   and vhi after t0 + 2.59 us, so the window lies in the ramp between vlo and vhi at every corner,
*   clear of rst's edge and of the ramp's end; an average over 2 us, not one time point, so that
*   a step's ripple does not set the figure. Bias reference, OTA and the ramp current through R
*   and C are all drawn through the vdd pin.
* ipd_na: en = 0, an operating point, rst high (its source's value at time 0: the state between
*   conversions).
* The current is the one into the cell's vdd pin (vsup feeds nothing else), printed positive when
* the cell draws it. Prints idd_ua, then ipd_na.
.param t0=1u ta=1.5u tb=3.5u
vsup vdd 0 {vdd}
ven en 0 {vdd}
vst vstart 0 {vstart}
vrst rst 0 pwl(0 {vdd} {t0 - 0.5n} {vdd} {t0 + 0.5n} 0)
xint vdd 0 vstart rst out en integrator
cload out 0 {cload}
.nodeset v(out)={vstart}
.csparam ta_s={ta}
.csparam tb_s={tb}
.control
tran 5n $&tb_s
let n = length(time)
let last = n - 1
let prev = n - 2
let t1 = time[0,prev]
let t2 = time[1,last]
let i1 = i(vsup)[0,prev]
let i2 = i(vsup)[1,last]
let inside = (t1 ge ta_s) and (t2 le tb_s)
* charge over time inside the window; the ratio of the means is that of the sums
let charge = mean((i1 + i2)/2*(t2 - t1)*inside)
let span = mean((t2 - t1)*inside)
let idd_ua = -charge/span*1e6
echo "idd_ua = $&idd_ua"
alter ven dc=0
op
let ipd_na = -i(vsup)*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
