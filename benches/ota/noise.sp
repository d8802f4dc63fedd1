* noise: input-referred voltage noise density of the unity-gain follower at 100 kHz
* .noise from the input source to out; the follower's gain is 1 up to the UGF, so the
* input-referred density is the output's over the gain (Operational Amplifier, section VIII).
* Prints vn_nv in nV/rtHz.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 dc {vcm} ac 1
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.control
noise v(out) vin lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
