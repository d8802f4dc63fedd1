* loop: loop gain of the unity-gain follower, broken by a probe between out and inn
* Double injection (Middlebrook): run 1 injects a series voltage (vprobe), run 2 a shunt
* current (iprobe) at the break. With Tv = -v(out)/v(inn) from run 1 and Ti = i_out/i_inn
* from run 2 (the injected current's parts into the OTA output and into the inn side),
* T = (Tv Ti - 1)/(Tv + Ti + 2) is the loop gain with the loading of both sides kept.
* The follower's loop gain equals the open-loop gain A (beta = 1); the phase margin is
* 180 + arg T at |T| = 1 (Operational Amplifier, section III).
* Prints gain_db (|T| at 1 Hz), ugf_mhz and pm_deg.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 {vcm}
xota vdd 0 inp inn out en ota
cload out 0 {cload}
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0
* the follower has a second, latched solution (output near a rail); start the .op at vcm
.nodeset v(out)={vcm}
.control
ac dec 40 1 1e9
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1 1e9
let tv = -ac1.v(out)/ac1.v(inn)
let i_inn = -ac2.i(vprobe)
let ti = (1 - i_inn)/i_inn
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag_db = db(t)
let tph_deg = 180/pi*cph(t)
let gain_db = tmag_db[0]
meas ac ugf_hz when tmag_db=0 cross=1
meas ac ph_ugf_deg find tph_deg when tmag_db=0 cross=1
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + ph_ugf_deg
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
