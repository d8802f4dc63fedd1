* op: operating point of the follower at vcm, for the second computations of the tests
* Prints the small-signal figures and branch currents that the hand checks use: gm1_us and
* gm5_us (input pair and second stage), cc_pf (the Miller capacitor's value at this corner),
* i6_ua, i7_ua, i8_ua (the three mirror legs: reference, tail, second stage), idd_ua, the output
* conductances gds2_us, gds4_us, gds5_us, gds8_us of the two gain stages, gm3_us (the load,
* for noise and CMRR), gds7_us (the tail, for CMRR), and vtail_v.
* Device readouts name schematic instances: run with --schematic only.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 {vcm}
xota vdd 0 inp out out en ota
cload out 0 {cload}
.nodeset v(out)={vcm}
.control
op
let gm1_us = @m.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm2_us = @m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e6
let gm5_us = @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let cc_pf = @c.xota.xcc.c1[capacitance]*1e12
let i6_ua = @m.xota.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
let i7_ua = @m.xota.xm7.msky130_fd_pr__nfet_01v8[id]*1e6
let i8_ua = @m.xota.xm8.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_ua = -i(vsup)*1e6
let gds2_us = @m.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e6
let gds4_us = @m.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let gds5_us = @m.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[gds]*1e6
let gds8_us = @m.xota.xm8.msky130_fd_pr__nfet_01v8[gds]*1e6
let vtail_v = v(xota.tail)
let gm3_us = @m.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]*1e6
let gds7_us = @m.xota.xm7.msky130_fd_pr__nfet_01v8[gds]*1e6
echo "gm1_us = $&gm1_us"
echo "gm2_us = $&gm2_us"
echo "gm5_us = $&gm5_us"
echo "cc_pf = $&cc_pf"
echo "i6_ua = $&i6_ua"
echo "i7_ua = $&i7_ua"
echo "i8_ua = $&i8_ua"
echo "idd_ua = $&idd_ua"
echo "gds2_us = $&gds2_us"
echo "gds4_us = $&gds4_us"
echo "gds5_us = $&gds5_us"
echo "gds8_us = $&gds8_us"
echo "vtail_v = $&vtail_v"
echo "gm3_us = $&gm3_us"
echo "gds7_us = $&gds7_us"
.endc
.end
