* supply: current drawn from vdd by the OTA, enabled and powered down
* Follower at vcm. idd_ua with en = vdd (bias reference branch included, as the block holds
* its own reference); ipd_na with en = 0. The current is the one into the OTA's vdd pin,
* printed positive when the OTA draws it.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 {vcm}
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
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
