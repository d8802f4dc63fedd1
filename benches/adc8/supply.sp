* supply: current drawn from vdd by adc8 powered down
* Row powerdown_current (ipd_na, stretch) of signoff/adc8.limits.toml: en = 0 and rst high, the
* state the sequencer leaves the cell in between conversions; vin at the middle of the span and
* vstart at its value. An operating point. The current is the one into the cell's vdd pin (vsup
* feeds nothing else), printed positive when the cell draws it.
vsup vdd 0 {vdd}
ven en 0 0
vrst rst 0 {vdd}
vst vstart 0 {vstart}
vin in 0 {(vlo + vhi)/2}
xadc vdd 0 vstart in rst en cmp adc8
.control
op
let ipd_na = -i(vsup)*1e9
echo "ipd_na = $&ipd_na"
.endc
.end
