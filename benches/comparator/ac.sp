* ac: open-loop gain and -3 dB frequency of the comparator at the middle of the span, for the
* proof (architecture 12.2, design review NR-3). An open loop at 60 to 80 dB sits at a rail,
* so the DC point is held by the large-L feedback of the OTA's cmrr bench: a 1 GH inductor
* from out to inn (a short at DC, open from 1 Hz up) and a 1 F capacitor tying inn's AC to
* ground; AC on inp. Prints gain_db (at 1 Hz), f3db_khz (where the gain is 3 dB under it,
* linear between points), gbw_mhz = A0 x f(-3 dB), the same definition as the sizer's.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vip inp 0 dc {(vlo + vhi)/2} ac 1
lfb out inn 1e9
cac inn 0 1
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.nodeset v(out)={(vlo + vhi)/2}
.control
ac dec 40 1 10G
let mag = abs(v(out))
let a0 = mag[0]
let gain_db = db(a0)
meas ac f3 when mag=$&a0/sqrt(2) fall=1
let f3db_khz = f3/1e3
let gbw_mhz = a0*f3/1e6
echo "gain_db = $&gain_db"
echo "f3db_khz = $&f3db_khz"
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
