* op: operating point of the comparator at the middle of the span, for the tests' second computations
* inn at (vlo + vhi)/2, inp = inn + vod (out high), en high: the supply bench's enabled state.
* Prints the three legs of the bias mirror, i6_ua (the reference M6 with RB), i7_ua (the tail
* M7: the first stage) and i8_ua (the sink M8: the second stage), each the drain current of
* the device, positive into its drain; and idd_ua, the current into the cell's vdd pin,
* positive when drawn (as the supply bench prints it). Device readouts name schematic
* instances: run with --schematic only.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vinn inn 0 {(vlo + vhi)/2}
vdif inp inn {vod}
xcmp vdd 0 inp inn out en comparator
cload out 0 {cload}
.control
op
let i6_ua = @m.xcmp.xm6.msky130_fd_pr__nfet_01v8[id]*1e6
let i7_ua = @m.xcmp.xm7.msky130_fd_pr__nfet_01v8[id]*1e6
let i8_ua = @m.xcmp.xm8.msky130_fd_pr__nfet_01v8[id]*1e6
let idd_ua = -i(vsup)*1e6
echo "i6_ua = $&i6_ua"
echo "i7_ua = $&i7_ua"
echo "i8_ua = $&i8_ua"
echo "idd_ua = $&idd_ua"
.endc
.end
