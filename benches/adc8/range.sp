* range: the under- and over-range conversions of adc8 with the Verilog sequencer and counter
* Design review NR-1: every conversion ends, en falling within 8 us, with its flag set. Judged by
* no row of signoff/adc8.limits.toml; tests/test_adc8_second.py runs it through signoff sim and
* checks its figures. The deck is convert.sp's (the same bridges, d_cosim instance, clock, time
* points and stop) with two other inputs: xbelow at vin = 0.6 V, below vstart (0.68 V), so that
* cmp is high when rst falls (code 0, under = 1, the conversion ends at edge 1), and xabove at
* vin = 1.55 V, above vstart plus 256 periods at the fastest slope the integrator allows
* (0.68 V + 256 x 3.2 mV = 1.50 V), so that cmp never rises (code 255, over = 1, the conversion
* ends at edge 256). Each cell has its own VDD source.
* Printed for each (suffix _below, _above): code, over, under (read 0.3 ns after done crosses
* vdd/2), time_X_us (en rising through vdd/2 to done rising through vdd/2) and en_X_us (en rising
* to en falling). With the sequencer's WAKE of 50 periods, en is high for 51 periods (1.02 us)
* below and 306 periods (6.12 us) above.
* The run stops once both codes are held; else at tend = 8.2 us, where a conversion still running
* (en high longer than 8 us) leaves a failed measure, which voids the run. A log that says
* "mismatched XSPICE/co-simulator input counts" (the vvp file not found) is a failed run.
.param vin_below=0.6 vin_above=1.55
.param tstart=0.1u tend=8.2u
vddabove vddabove 0 {vdd}
vddbelow vddbelow 0 {vdd}
vst vstart 0 {vstart}
vinabove inabove 0 {vin_above}
vinbelow inbelow 0 {vin_below}
vreq req 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
xabove vddabove 0 vstart inabove rstabove enabove cmpabove adc8
xbelow vddbelow 0 vstart inbelow rstbelow enbelow cmpbelow adc8

aclk 0 clk fclk50
.model fclk50 d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
ain [req cmpabove cmpbelow] [req_d cmp_dabove cmp_dbelow] tovlog
.model tovlog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [clk req_d cmp_dabove cmp_dbelow]
+ [en_da rst_da done_da over_da under_da ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  en_db rst_db done_db over_db under_db cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0] seq2
.model seq2 d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/adc8_seq2"]
aout [en_da rst_da done_da over_da under_da ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0
+  en_db rst_db done_db over_db under_db cb7 cb6 cb5 cb4 cb3 cb2 cb1 cb0]
+ [enabove rstabove doneabove overabove underabove a7 a6 a5 a4 a3 a2 a1 a0
+  enbelow rstbelow donebelow overbelow underbelow b7 b6 b5 b4 b3 b2 b1 b0] fromvlog
.model fromvlog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam tend={tend}
.control
set numdgt=7
let vstop = 0.95*vdd
stop when v(doneabove) > $&vstop when v(donebelow) > $&vstop
tran 1n $&tend 0 1n
let th = vdd/2
* the conversion above the span
meas tran on_above when v(enabove)=$&th rise=1
meas tran off_above when v(enabove)=$&th fall=1
meas tran held_above when v(doneabove)=$&th rise=1
let tread_above = held_above + 0.3n
meas tran a7_v find v(a7) at=$&tread_above
meas tran a6_v find v(a6) at=$&tread_above
meas tran a5_v find v(a5) at=$&tread_above
meas tran a4_v find v(a4) at=$&tread_above
meas tran a3_v find v(a3) at=$&tread_above
meas tran a2_v find v(a2) at=$&tread_above
meas tran a1_v find v(a1) at=$&tread_above
meas tran a0_v find v(a0) at=$&tread_above
meas tran over_above_v find v(overabove) at=$&tread_above
meas tran under_above_v find v(underabove) at=$&tread_above
let code_above = 128*(a7_v gt th) + 64*(a6_v gt th) + 32*(a5_v gt th) + 16*(a4_v gt th) + 8*(a3_v gt th) + 4*(a2_v gt th) + 2*(a1_v gt th) + 1*(a0_v gt th)
let over_above = over_above_v gt th
let under_above = under_above_v gt th
let time_above_us = (held_above - on_above)*1e6
let en_above_us = (off_above - on_above)*1e6
print code_above over_above under_above time_above_us en_above_us
* the conversion below the span
meas tran on_below when v(enbelow)=$&th rise=1
meas tran off_below when v(enbelow)=$&th fall=1
meas tran held_below when v(donebelow)=$&th rise=1
let tread_below = held_below + 0.3n
meas tran b7_v find v(b7) at=$&tread_below
meas tran b6_v find v(b6) at=$&tread_below
meas tran b5_v find v(b5) at=$&tread_below
meas tran b4_v find v(b4) at=$&tread_below
meas tran b3_v find v(b3) at=$&tread_below
meas tran b2_v find v(b2) at=$&tread_below
meas tran b1_v find v(b1) at=$&tread_below
meas tran b0_v find v(b0) at=$&tread_below
meas tran over_below_v find v(overbelow) at=$&tread_below
meas tran under_below_v find v(underbelow) at=$&tread_below
let code_below = 128*(b7_v gt th) + 64*(b6_v gt th) + 32*(b5_v gt th) + 16*(b4_v gt th) + 8*(b3_v gt th) + 4*(b2_v gt th) + 2*(b1_v gt th) + 1*(b0_v gt th)
let over_below = over_below_v gt th
let under_below = under_below_v gt th
let time_below_us = (held_below - on_below)*1e6
let en_below_us = (off_below - on_below)*1e6
print code_below over_below under_below time_below_us en_below_us
.endc
.end
