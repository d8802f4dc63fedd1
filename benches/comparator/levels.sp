* levels: static output levels of the comparator at each end of the span, both senses
* inn at vlo, then at vhi; inp = inn + vod (out should be high), then inn - vod (out should
* be low): four operating points. margin_v is the least of (out - 0.9 vdd) where out should be
* high and (0.1 vdd - out) where it should be low; negative fails the row.
* Prints out_high_vlo_v, out_low_vlo_v, out_high_vhi_v, out_low_vhi_v, then margin_v.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {vlo}
vdif inp inn {vod}
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.csparam vdd={vdd}
.csparam vod={vod}
.csparam vhi={vhi}
.control
* made before the first analysis, so that it outlives each run's own plot
let outs = 0*vector(4)
let below = -vod
op
let outs[0] = v(out)
alter vdif dc = $&below
op
let outs[1] = v(out)
alter vinn dc = $&vhi
alter vdif dc = $&vod
op
let outs[2] = v(out)
alter vdif dc = $&below
op
let outs[3] = v(out)
let high_lo = outs[0]
let low_lo = outs[1]
let high_hi = outs[2]
let low_hi = outs[3]
echo "out_high_vlo_v = $&high_lo"
echo "out_low_vlo_v = $&low_lo"
echo "out_high_vhi_v = $&high_hi"
echo "out_low_vhi_v = $&low_hi"
let margins = 0*vector(4)
let margins[0] = high_lo - 0.9*vdd
let margins[1] = 0.1*vdd - low_lo
let margins[2] = high_hi - 0.9*vdd
let margins[3] = 0.1*vdd - low_hi
let margin = vecmin(margins)
echo "margin_v = $&margin"
.endc
.end
