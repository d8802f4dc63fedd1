* dc: static characteristic of the open-loop OTA, Vout against V+ - V- at vcm
* (One- and Two-Transistor Amplifiers, homework and labs: static characterisation; the gain
* from the steepest slope). A second computation of the open-loop gain beside the loop bench,
* and the input polarity (design review DR-1): the slope from inp must be positive and the
* slope from inn negative.
* A coarse sweep finds where the output crosses vcm; a fine sweep of +-1 mV around it gives
* the steepest slope. Prints gain_dc_db, slope_inp_vv (steepest slope against inp, signed)
* slope_inn_vv (steepest slope against inn, signed) and vx_inp_mv (V+ - V- where the output
* crosses vcm: the open-loop input offset).
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {vcm}
vdp inp cm dc 0
vdn inn cm dc 0
xota vdd 0 inp inn out en ota
cload out 0 {cload}
.csparam vcm={vcm}
.control
* inp swept, inn held at vcm (each part prints its figures at once: the next sweep makes a
* new plot, and the vectors of this one are no longer current)
dc vdp -20m 20m 10u
meas dc vx_inp when v(out)=$&vcm cross=1
set vx_inp_mv = "$&vx_inp"
let lo = vx_inp - 1m
let hi = vx_inp + 1m
dc vdp $&lo $&hi 0.5u
let slope = deriv(v(out))
let slope_inp_vv = vecmax(slope)
if abs(vecmin(slope)) > slope_inp_vv
  let slope_inp_vv = vecmin(slope)
end
let gain_dc_db = db(abs(slope_inp_vv))
let vx_inp_mv = $vx_inp_mv*1e3
echo "gain_dc_db = $&gain_dc_db"
echo "slope_inp_vv = $&slope_inp_vv"
echo "vx_inp_mv = $&vx_inp_mv"
* inn swept, inp held at vcm
dc vdn -20m 20m 10u
meas dc vx_inn when v(out)=$&vcm cross=1
let lo = vx_inn - 1m
let hi = vx_inn + 1m
dc vdn $&lo $&hi 0.5u
let slope = deriv(v(out))
let slope_inn_vv = vecmin(slope)
if vecmax(slope) > abs(slope_inn_vv)
  let slope_inn_vv = vecmax(slope)
end
echo "slope_inn_vv = $&slope_inn_vv"
.endc
.end
