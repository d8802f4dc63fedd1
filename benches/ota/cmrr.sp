* cmrr: common-mode rejection at 10 Hz, open loop at vcm
* The output is held at its DC point by a 1 GH inductor from out to inn (a short at DC, open
* at 10 Hz); a 1 F capacitor ties inn's AC to the source vac. Run 1: AC on inp only (Adm,
* differential input 1 V); run 2: AC on inp and inn together (Acm).
* cmrr_db = 20 log |Adm/Acm| (Operational Amplifier, section VI). Also prints adm_db.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vip inp 0 dc {vcm} ac 1
vac nac 0 dc 0 ac 0
lfb out inn 1e9
cac inn nac 1
xota vdd 0 inp inn out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.control
ac lin 1 10 10
let adm = v(out)
alter vac acmag=1
ac lin 1 10 10
let acm = v(out)
let adm_db = db(ac1.adm)
let cmrr_db = db(ac1.adm/acm)
echo "cmrr_db = $&cmrr_db"
echo "adm_db = $&adm_db"
.endc
.end
