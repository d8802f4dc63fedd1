* headroom: the OTA's tail inside the integrator at the ramp's start (study, judged against nothing)
* The integrator held in reset (rst and en high), an operating point: out = x = vstart, so the
* OTA's inputs sit at vstart, the lowest input common mode that the OTA meets in use
* (architecture 12.5). The tail device M7 (xota's tail current sink, gate nb) must stay in
* saturation there: its headroom is Vds - Vdsat (Operational Amplifier, section II: the input
* pair's common-mode range ends where the tail leaves saturation). During the ramp the inputs stay
* at vstart (x is the virtual ground), so the op in reset gives the tail's point for the whole ramp.
* Device readouts name schematic instances (xint.xxota.xm7): run on the schematic only.
* Prints vtail_v (the tail node, M7's drain), vds7_v, vdsat7_v, headroom7_mv = (vds7 - vdsat7)
* in mV, id7_ua (the tail current) and vout_v.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vst vstart 0 {vstart}
vrst rst 0 {vdd}
xint vdd 0 vstart rst out en integrator
cload out 0 {cload}
.nodeset v(out)={vstart}
.control
op
let vtail_v = v(xint.xxota.tail)
let vds7_v = @m.xint.xxota.xm7.msky130_fd_pr__nfet_01v8[vds]
let vdsat7_v = @m.xint.xxota.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let headroom7_mv = (vds7_v - vdsat7_v)*1e3
let id7_ua = @m.xint.xxota.xm7.msky130_fd_pr__nfet_01v8[id]*1e6
let vout_v = v(out)
echo "vtail_v = $&vtail_v"
echo "vds7_v = $&vds7_v"
echo "vdsat7_v = $&vdsat7_v"
echo "headroom7_mv = $&headroom7_mv"
echo "id7_ua = $&id7_ua"
echo "vout_v = $&vout_v"
.endc
.end
