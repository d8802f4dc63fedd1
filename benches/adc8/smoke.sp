* smoke: two conversions of adc8 with the Verilog sequencer and counter (d_cosim, Icarus)
* The smoke deck of architecture 12.4, run at tt before any samples: two cells, xa at
* {vin_a} and xb at {vin_b}, each from its own VDD source (vdda, vddb: design review NR-4),
* and one d_cosim instance holding both sequencers (rtl/adc8_seq2.v, compiled to
* build/cosim/adc8_seq2 by make cosim): Icarus's runtime runs one simulation a process. A
* 50 MHz d_osc clock ({fclk}); one request (start) at 0.1 us starts both conversions.
* Bridges: adc_bridge at vdd/2 (cmp and start in), dac_bridge 0 / vdd with 1 ns edges out.
* Printed for each conversion (suffix _a, _b): code, done, over, under (read at the end of
*   the run), time_X_us (en rising through vdd/2 to done rising through vdd/2: en rising to
*   the code held), en_X_us (en rising to en falling), energy_X_nj (vdd times the charge drawn
*   from the cell's own VDD source from en rising to en falling, positive when drawn).
* The run lasts 8.2 us (en rises about 0.11 us in): an en that has not fallen by then leaves a
*   failed measure, which voids the run; the 8 us row judges en's time itself.
* A log that says "mismatched XSPICE/co-simulator input counts" (the vvp file not found: the
*   counter reads 0) is a failed run, whatever it printed.
.param vin_a={(vlo + vhi)/2} vin_b={vhi}
.param tstart=0.1u tend=8.2u
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vst vstart 0 {vstart}
vina vina 0 {vin_a}
vinb vinb 0 {vin_b}
vreq req 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
xa vdda 0 vstart vina rsta ena cmpa adc8
xb vddb 0 vstart vinb rstb enb cmpb adc8

aclk 0 clk fclk50
.model fclk50 d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
ain [req cmpa cmpb] [req_d cmp_da cmp_db] tovlog
.model tovlog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [clk req_d cmp_da cmp_db]
+ [en_da rst_da done_da over_da under_da ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  en_db rst_db done_db over_db under_db cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] seq2
.model seq2 d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc8_seq2"]
aout [en_da rst_da done_da over_da under_da ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  en_db rst_db done_db over_db under_db cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]
+ [ena rsta donea overa undera a7 a6 a5 a4 a3 a2 a1 a0
+  enb rstb doneb overb underb b7 b6 b5 b4 b3 b2 b1 b0] fromvlog
.model fromvlog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.csparam vdd={vdd}
.csparam tend={tend}
.control
set numdgt=7
tran 0.2n $&tend 0 0.2n
let th = vdd/2
let tread = tend - 1n
* conversion a
meas tran on_a when v(ena)=$&th rise=1
meas tran off_a when v(ena)=$&th fall=1
meas tran held_a when v(donea)=$&th rise=1
meas tran q_a integ i(vdda) from=$&on_a to=$&off_a
meas tran a7_v find v(a7) at=$&tread
meas tran a6_v find v(a6) at=$&tread
meas tran a5_v find v(a5) at=$&tread
meas tran a4_v find v(a4) at=$&tread
meas tran a3_v find v(a3) at=$&tread
meas tran a2_v find v(a2) at=$&tread
meas tran a1_v find v(a1) at=$&tread
meas tran a0_v find v(a0) at=$&tread
let code_a = 128*(a7_v gt th) + 64*(a6_v gt th) + 32*(a5_v gt th) + 16*(a4_v gt th) + 8*(a3_v gt th) + 4*(a2_v gt th) + 2*(a1_v gt th) + 1*(a0_v gt th)
meas tran done_a_v find v(donea) at=$&tread
let done_a = done_a_v gt th
meas tran over_a_v find v(overa) at=$&tread
let over_a = over_a_v gt th
meas tran under_a_v find v(undera) at=$&tread
let under_a = under_a_v gt th
let time_a_us = (held_a - on_a)*1e6
let en_a_us = (off_a - on_a)*1e6
let energy_a_nj = -q_a*vdd*1e9
print code_a done_a over_a under_a time_a_us en_a_us energy_a_nj
* conversion b
meas tran on_b when v(enb)=$&th rise=1
meas tran off_b when v(enb)=$&th fall=1
meas tran held_b when v(doneb)=$&th rise=1
meas tran q_b integ i(vddb) from=$&on_b to=$&off_b
meas tran b7_v find v(b7) at=$&tread
meas tran b6_v find v(b6) at=$&tread
meas tran b5_v find v(b5) at=$&tread
meas tran b4_v find v(b4) at=$&tread
meas tran b3_v find v(b3) at=$&tread
meas tran b2_v find v(b2) at=$&tread
meas tran b1_v find v(b1) at=$&tread
meas tran b0_v find v(b0) at=$&tread
let code_b = 128*(b7_v gt th) + 64*(b6_v gt th) + 32*(b5_v gt th) + 16*(b4_v gt th) + 8*(b3_v gt th) + 4*(b2_v gt th) + 2*(b1_v gt th) + 1*(b0_v gt th)
meas tran done_b_v find v(doneb) at=$&tread
let done_b = done_b_v gt th
meas tran over_b_v find v(overb) at=$&tread
let over_b = over_b_v gt th
meas tran under_b_v find v(underb) at=$&tread
let under_b = under_b_v gt th
let time_b_us = (held_b - on_b)*1e6
let en_b_us = (off_b - on_b)*1e6
let energy_b_nj = -q_b*vdd*1e9
print code_b done_b over_b under_b time_b_us en_b_us energy_b_nj
.endc
.end
