* ota_gain: the OTA's open-loop DC gain with its inputs at vstart (study, judged against nothing)
* The integrator's OTA (subcircuit ota, from the integrator's netlist) as a unity-gain follower
* with inp at vstart: inputs and output sit at vstart, the lowest input common mode that the OTA
* meets in use (architecture 12.5). The loop is broken by a probe between out and inn and measured
* by double injection, as the OTA's loop bench does: run 1 injects a series voltage (vprobe), run 2
* a shunt current (iprobe); with Tv = -v(out)/v(inn) and Ti = i_out/i_inn,
* T = (Tv Ti - 1)/(Tv + Ti + 2) is the loop gain with the loading of both sides kept. The
* follower's loop gain equals the open-loop gain A (beta = 1) (Operational Amplifier, section III);
* at 1 Hz it is the DC gain. Load {cload}; at 1 Hz it plays no part.
* Prints vout_v (the operating point of out), then gain_db (|T| at 1 Hz).
vsup vdd 0 {vdd}
ven en 0 {vdd}
vin inp 0 {vstart}
xota vdd 0 inp inn out en ota
cload out 0 {cload}
vprobe inn out dc 0 ac 1
iprobe 0 out dc 0 ac 0
* the follower has a second, latched solution (output near a rail): start the .op at vstart
.nodeset v(out)={vstart}
.control
op
let vout_v = v(out)
echo "vout_v = $&vout_v"
ac dec 10 1 10
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1 10
let tv = -ac1.v(out)/ac1.v(inn)
let i_inn = -ac2.i(vprobe)
let ti = (1 - i_inn)/i_inn
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag_db = db(t)
let gain_db = tmag_db[0]
echo "gain_db = $&gain_db"
.endc
.end
