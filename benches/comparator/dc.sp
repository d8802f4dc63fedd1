* dc: static characteristic of the open-loop comparator at the middle of the span, Vout
* against V+ - V- (One- and Two-Transistor Amplifiers, homework and labs: static
* characterisation; the gain from the steepest slope): the second computation of the ac
* bench's gain (design review NR-3). Prints gain_dc_db and slope_inp_vv (signed: positive,
* out rises with inp).
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {(vlo + vhi)/2}
vdp inp cm dc 0
xcmp vdd 0 inp cm out en comparator
cload out 0 {cload}
.csparam vsup_v={vdd}
.control
dc vdp -20m 20m 10u
let vhalf = vsup_v/2
meas dc vx when v(out)=$&vhalf cross=1
let lo = vx - 0.5m
let hi = vx + 0.5m
dc vdp $&lo $&hi 0.25u
let slope = deriv(v(out))
let slope_inp_vv = vecmax(slope)
if abs(vecmin(slope)) > slope_inp_vv
  let slope_inp_vv = vecmin(slope)
end
let gain_dc_db = db(abs(slope_inp_vv))
echo "gain_dc_db = $&gain_dc_db"
echo "slope_inp_vv = $&slope_inp_vv"
.endc
.end
