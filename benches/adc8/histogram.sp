* histogram: eight cells of adc8 in one transient, a conversion each, for make adc8-histogram
* Not a bench of signoff/adc8.toml: bowgm/adc8_histogram.py runs this deck once for each eight
* consecutive inputs of its sweep, with `.param vin_1=...` to `.param vin_8=...` (rising: cell 8
* holds the highest) and the extracted cell before it, and reads the trips from the log.
* The linearity deck's form (benches/adc8/linearity.sp): the cells wake as in the convert deck,
* en rising wake = 50 periods (the sequencer's WAKE) before t0, clock edge 0, from an operating
* point with every cell powered down; rst falls in all cells as the convert deck's sequencer lets
* it fall from t0 (d_cosim's output delay, 1 ns, then vdd to 0 in 1 ns); trip: cmp's first rise
* through vdd/2 after t0. The code of a cell is floor((trip - t0) fclk), the count of the edges
* after t0 at which its cmp was still low (rtl/adc8_seq.v).
* Time points at most 2 ns apart, not the linearity deck's 1 ns: on the extracted cell at tt the
* seven trips of the linearity deck's inputs moved by at most 21 ps (0.001 of a clock period)
* from 1 ns to 2 ns steps, and the transient took 46 s against 93 s (one core each, commit
* af38050); 5 ns steps moved them by up to 0.18 ns and took 24 s.
* The run stops once the top cell's cmp passes 0.6 vdd; else at tend = t0 + 5.25 us, the
* linearity deck's bound (the slowest slope the integrator's rows allow reaches 1.11 V in
* 5.12 us, plus the comparator's largest allowed delay and a 5 mV start error). A cell that has
* not tripped by then leaves a failed measure, which voids the run.
.param wake=50 dly=1n t0={0.1u + wake/fclk} tend={t0 + 5.25u}
vsup sup 0 {vdd}
vst vstart 0 {vstart}
ven en 0 pwl(0 0 {t0 - wake/fclk + dly} 0 {t0 - wake/fclk + dly + 1n} {vdd})
vrst rst 0 pwl(0 {vdd} {t0 + dly} {vdd} {t0 + dly + 1n} 0)
vin1 in1 0 {vin_1}
vin2 in2 0 {vin_2}
vin3 in3 0 {vin_3}
vin4 in4 0 {vin_4}
vin5 in5 0 {vin_5}
vin6 in6 0 {vin_6}
vin7 in7 0 {vin_7}
vin8 in8 0 {vin_8}
x1 sup 0 vstart in1 rst en cmp1 adc8
x2 sup 0 vstart in2 rst en cmp2 adc8
x3 sup 0 vstart in3 rst en cmp3 adc8
x4 sup 0 vstart in4 rst en cmp4 adc8
x5 sup 0 vstart in5 rst en cmp5 adc8
x6 sup 0 vstart in6 rst en cmp6 adc8
x7 sup 0 vstart in7 rst en cmp7 adc8
x8 sup 0 vstart in8 rst en cmp8 adc8
.csparam vdd={vdd}
.csparam t0={t0}
.csparam tend={tend}
.control
set numdgt=12
let vstop = 0.6*vdd
stop when v(cmp8) > $&vstop
tran 2n $&tend 0 2n
let th = vdd/2
meas tran trip_1 when v(cmp1)=$&th rise=1 from=$&t0
meas tran trip_2 when v(cmp2)=$&th rise=1 from=$&t0
meas tran trip_3 when v(cmp3)=$&th rise=1 from=$&t0
meas tran trip_4 when v(cmp4)=$&th rise=1 from=$&t0
meas tran trip_5 when v(cmp5)=$&th rise=1 from=$&t0
meas tran trip_6 when v(cmp6)=$&th rise=1 from=$&t0
meas tran trip_7 when v(cmp7)=$&th rise=1 from=$&t0
meas tran trip_8 when v(cmp8)=$&th rise=1 from=$&t0
* two prints: one of names from two plots (const, tran1) prefixes each name with its plot
print t0
print trip_1 trip_2 trip_3 trip_4 trip_5 trip_6 trip_7 trip_8
.endc
.end
