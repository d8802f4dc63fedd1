* model_swing: output limits of the open-loop OTA, high and low, at vcm with 2 pF
* A deck of the side-by-side comparison of views/ota.va with the transistors (architecture 5.8;
* design review R2-2), and the source of the model's output range. inn is held at vcm and inp
* is driven 100 mV below, then 100 mV above it: with an open-loop gain near 73 dB (4700) that
* is some 260 times the input that spans the supply, so the output rests on its limits, the low
* one set by M8 against M5 off, the high one by M5 against M8 (architecture 2.2).
* Prints vout_low_v, vout_high_v.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vcm cm 0 {vcm}
vdp inp cm dc 0
xota vdd 0 inp cm out en ota
cload out 0 {cload}
.control
dc vdp -0.1 0.1 0.2
let vout_low_v = v(out)[0]
let vout_high_v = v(out)[1]
echo "vout_low_v = $&vout_low_v"
echo "vout_high_v = $&vout_high_v"
.endc
.end
