* supply: current drawn from vdd by the comparator, enabled and powered down
* Inputs vod apart at the middle of the span (inn at (vlo + vhi)/2, inp = inn + vod: out
* high). idd_ua with en = vdd (bias reference included, as the cell holds its own); ipd_na
* with en = 0. The current is the one into the cell's vdd pin (vsup feeds nothing else),
* printed positive when the cell draws it.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {(vlo + vhi)/2}
vdif inp inn {vod}
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.control
op
let idd_ua = -i(vsup)*1e6
echo "idd_ua = $&idd_ua"
alter ven dc=0
op
let ipd_na = -i(vsup)*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
