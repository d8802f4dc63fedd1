* convert: two conversions of adc8 with the Verilog sequencer and counter (d_cosim, Icarus)
* Rows conversion_time (time_us), energy (energy_nj) and mid_code_sigma (code_mid; 30 fixed-seed
* samples at tt) of signoff/adc8.limits.toml. Two cells, xhi at vin = vhi and xmid at the middle
* of the span, (vlo + vhi)/2, each from its own VDD source (vddhi, vddmid: design review NR-4),
* and one d_cosim instance holding both sequencers (rtl/adc8_seq2.v, compiled to
* build/cosim/adc8_seq2 by make cosim): Icarus's runtime runs one simulation a process. A 50 MHz
* d_osc clock ({fclk}); one request (start) at 0.1 us starts both conversions. Bridges as in
* smoke.sp: adc_bridge at vdd/2 (cmp and start in), dac_bridge 0 / vdd with 1 ns edges out.
* d_cosim's outputs follow the clock edge that sets them by its delay, 1 ns (its default, written
* out), so rst begins to fall 1 ns after edge 0 (t0) and crosses vdd/2 0.5 ns later.
* Printed for the vhi conversion: time_us (en rising through vdd/2 to done rising through vdd/2:
*   en rising to the code held), en_us (en rising to en falling), energy_nj (vdd times the charge
*   drawn from vddhi from en rising to en falling, positive when drawn), code_hi, over_hi, under_hi
*   (read 0.3 ns after done crosses vdd/2, the code's bits then 80% of their 1 ns edge past it),
*   n_hi (the trip as a count, judged by no row: (cmp's first rise through vdd/2 after t0 - t0)
*   x fclk, t0 = 1.5 ns before rst falls through vdd/2); the same for the middle of the span with
*   the suffix _mid (code_mid, time_mid_us, ...).
* Time points at most 1 ns apart, d_cosim's delay: a step no longer than that delay never ends
*   past an output of the Verilog by more than the delay, so d_cosim never shortens a step it
*   has already run Icarus through (Icarus can't run backward: with 2 ns steps, 5 of 40 runs at
*   tt at inputs spread over one LSB stopped on "time reversal ... in Icarus Shim VPI", an
*   ngspice error; with 1 ns steps none did). adc_bridge sees cmp only at the analog time points:
*   a trip up to one step (0.05 of a period) before an edge may be counted at the next edge,
*   moving the transitions down by at most 0.05 LSB against the linearity bench's (in those runs
*   a trip 0.46 ns before an edge was counted at the next). 1 ns steps took 5.8 s at tt, 0.2 ns
*   steps 24 s, with the same codes.
* The run stops once both codes are held (both done past 0.95 vdd, at least 0.95 ns after the
*   edge that set them, so every measure below lies inside it); else at tend = 8.2 us: en rises
*   about 0.11 us in, so a conversion still running at 8.1 us (longer than the 8 us row) leaves
*   a failed measure, which voids the run.
* A log that says "mismatched XSPICE/co-simulator input counts" (the vvp file not found: the
*   counter reads 0) is a failed run, whatever it printed.
.param vin_hi={vhi} vin_mid={(vlo + vhi)/2}
.param tstart=0.1u tend=8.2u
vddhi vddhi 0 {vdd}
vddmid vddmid 0 {vdd}
vst vstart 0 {vstart}
vinhi inhi 0 {vin_hi}
vinmid inmid 0 {vin_mid}
vreq req 0 pwl(0 0 {tstart} 0 {tstart + 1n} {vdd})
xhi vddhi 0 vstart inhi rsthi enhi cmphi adc8
xmid vddmid 0 vstart inmid rstmid enmid cmpmid adc8

aclk 0 clk fclk50
.model fclk50 d_osc cntl_array=[-1 1] freq_array=[{fclk} {fclk}]
ain [req cmphi cmpmid] [req_d cmp_dhi cmp_dmid] tovlog
.model tovlog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aseq [clk req_d cmp_dhi cmp_dmid]
+ [en_dh rst_dh done_dh over_dh under_dh ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0
+  en_dm rst_dm done_dm over_dm under_dm cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0] seq2
.model seq2 d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/adc8_seq2"]
aout [en_dh rst_dh done_dh over_dh under_dh ch7 ch6 ch5 ch4 ch3 ch2 ch1 ch0
+  en_dm rst_dm done_dm over_dm under_dm cm7 cm6 cm5 cm4 cm3 cm2 cm1 cm0]
+ [enhi rsthi donehi overhi underhi h7 h6 h5 h4 h3 h2 h1 h0
+  enmid rstmid donemid overmid undermid m7 m6 m5 m4 m3 m2 m1 m0] fromvlog
.model fromvlog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.csparam vdd={vdd}
.csparam fclk={fclk}
.csparam tend={tend}
.control
set numdgt=7
let vstop = 0.95*vdd
stop when v(donehi) > $&vstop when v(donemid) > $&vstop
tran 1n $&tend 0 1n
let th = vdd/2
* the conversion of vhi
meas tran on_hi when v(enhi)=$&th rise=1
meas tran off_hi when v(enhi)=$&th fall=1
meas tran held_hi when v(donehi)=$&th rise=1
meas tran rstfall_hi when v(rsthi)=$&th fall=1
meas tran q_hi integ i(vddhi) from=$&on_hi to=$&off_hi
let t0_hi = rstfall_hi - 1.5n
meas tran trip_hi when v(cmphi)=$&th rise=1 from=$&t0_hi
let tread_hi = held_hi + 0.3n
meas tran h7_v find v(h7) at=$&tread_hi
meas tran h6_v find v(h6) at=$&tread_hi
meas tran h5_v find v(h5) at=$&tread_hi
meas tran h4_v find v(h4) at=$&tread_hi
meas tran h3_v find v(h3) at=$&tread_hi
meas tran h2_v find v(h2) at=$&tread_hi
meas tran h1_v find v(h1) at=$&tread_hi
meas tran h0_v find v(h0) at=$&tread_hi
meas tran over_hi_v find v(overhi) at=$&tread_hi
meas tran under_hi_v find v(underhi) at=$&tread_hi
let code_hi = 128*(h7_v gt th) + 64*(h6_v gt th) + 32*(h5_v gt th) + 16*(h4_v gt th) + 8*(h3_v gt th) + 4*(h2_v gt th) + 2*(h1_v gt th) + 1*(h0_v gt th)
let over_hi = over_hi_v gt th
let under_hi = under_hi_v gt th
let time_us = (held_hi - on_hi)*1e6
let en_us = (off_hi - on_hi)*1e6
let energy_nj = -q_hi*vdd*1e9
let n_hi = (trip_hi - t0_hi)*fclk
print time_us en_us energy_nj code_hi over_hi under_hi n_hi
* the conversion of the middle of the span
meas tran on_mid when v(enmid)=$&th rise=1
meas tran off_mid when v(enmid)=$&th fall=1
meas tran held_mid when v(donemid)=$&th rise=1
meas tran rstfall_mid when v(rstmid)=$&th fall=1
meas tran q_mid integ i(vddmid) from=$&on_mid to=$&off_mid
let t0_mid = rstfall_mid - 1.5n
meas tran trip_mid when v(cmpmid)=$&th rise=1 from=$&t0_mid
let tread_mid = held_mid + 0.3n
meas tran m7_v find v(m7) at=$&tread_mid
meas tran m6_v find v(m6) at=$&tread_mid
meas tran m5_v find v(m5) at=$&tread_mid
meas tran m4_v find v(m4) at=$&tread_mid
meas tran m3_v find v(m3) at=$&tread_mid
meas tran m2_v find v(m2) at=$&tread_mid
meas tran m1_v find v(m1) at=$&tread_mid
meas tran m0_v find v(m0) at=$&tread_mid
meas tran over_mid_v find v(overmid) at=$&tread_mid
meas tran under_mid_v find v(undermid) at=$&tread_mid
let code_mid = 128*(m7_v gt th) + 64*(m6_v gt th) + 32*(m5_v gt th) + 16*(m4_v gt th) + 8*(m3_v gt th) + 4*(m2_v gt th) + 2*(m1_v gt th) + 1*(m0_v gt th)
let over_mid = over_mid_v gt th
let under_mid = under_mid_v gt th
let time_mid_us = (held_mid - on_mid)*1e6
let en_mid_us = (off_mid - on_mid)*1e6
let energy_mid_nj = -q_mid*vdd*1e9
let n_mid = (trip_mid - t0_mid)*fclk
print code_mid over_mid under_mid time_mid_us en_mid_us energy_mid_nj n_mid
.endc
.end
