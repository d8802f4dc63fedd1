* psrr: rejection of the vdd supply at 1 kHz, open loop at vcm
* DC point held as in cmrr.sp (1 GH from out to inn, 1 F to an AC-grounded source). Run 1: AC
* on inp (Adm); run 2: AC on vdd only (Avdd, the gain from vdd to out).
* psrr_db = 20 log |Adm/Avdd| (Operational Amplifier, section VI). Also prints avdd_db.
vsup vdd 0 dc {vdd} ac 0
ven en 0 {vdd}
vip inp 0 dc {vcm} ac 1
vac nac 0 dc 0 ac 0
lfb out inn 1e9
cac inn nac 1
xota vdd 0 inp inn out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.control
ac lin 1 1k 1k
let adm = v(out)
alter vip acmag=0
alter vsup acmag=1
ac lin 1 1k 1k
let avdd = v(out)
let avdd_db = db(avdd)
let psrr_db = db(ac1.adm/avdd)
echo "psrr_db = $&psrr_db"
echo "avdd_db = $&avdd_db"
.endc
.end
