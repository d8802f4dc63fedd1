* linearity: seven cells of adc8 in one transient, writing trips.txt and ramps.txt for linearity.py
* Rows inl, dnl, span_covered and lsb of signoff/adc8.limits.toml: the figures come from the post
* script benches/adc8/linearity.py (its docstring gives the files' form and every rule).
* Seven cells x1 .. x7 at vin 0.69, 0.76, 0.83, 0.90, 0.97, 1.04 and 1.11 V, 70 mV apart and a
* little past vlo and vhi, so that the transitions at both ends of the span lie between two cells.
* One VDD source (node sup: the name vdd is kept for the parameter in the control block) feeds
* them all, since no figure of this bench is a current.
* The cells wake as in the convert deck: en rises (0 to vdd in 1 ns, dly after a clock edge) wake
* = 50 periods (the sequencer's WAKE, rtl/adc8_seq.v) before t0, clock edge 0, and rst falls
* dly after t0, vdd to 0 in 1 ns (d_cosim's output delay and the dac_bridge's edge). So edge k
* is t0 + k/fclk in both benches, and the cells have been awake alike when the ramps start. The
* transient starts from the operating point with every cell powered down (en = 0).
* Trip: cmp's first rise through vdd/2 after t0 (the convert deck's adc_bridge threshold).
* Time points at most 1 ns apart, as in the convert deck.
* The run stops once the top cell's cmp passes 0.6 vdd (its trip lies inside the run, and its ramp
* has passed 1.11 V, above vhi; linearity.py fails on any ramp that never reaches vhi); else at tend = t0 + 5.25 us: the slowest slope that the
* integrator's ramp_slope row allows, 0.084 V/us, takes the ramp from vstart to 1.11 V in 5.12 us,
* plus the comparator's largest allowed delay (ramp_delay, 50 ns) and a 5 mV start error (60 ns)
* is 5.23 us. A cell that has not tripped by then leaves a failed measure, which voids the run.
* A first form of this deck held en high from the start: its operating point, every cell awake
* with the ramps held, ended on a false point by gmin stepping on the schematic at ss_hot (the
* integrator's x at 58 V, no cell tripped), and source stepping's point at tt left the trips 1.9 ns
* from gmin stepping's, 0.024 periods from the convert deck's count at vhi.
.param wake=50 dly=1n t0={0.1u + wake/fclk} tend={t0 + 5.25u}
vsup sup 0 {vdd}
vst vstart 0 {vstart}
ven en 0 pwl(0 0 {t0 - wake/fclk + dly} 0 {t0 - wake/fclk + dly + 1n} {vdd})
vrst rst 0 pwl(0 {vdd} {t0 + dly} {vdd} {t0 + dly + 1n} 0)
vin1 in1 0 0.69
vin2 in2 0 0.76
vin3 in3 0 0.83
vin4 in4 0 0.90
vin5 in5 0 0.97
vin6 in6 0 1.04
vin7 in7 0 1.11
x1 sup 0 vstart in1 rst en cmp1 adc8
x2 sup 0 vstart in2 rst en cmp2 adc8
x3 sup 0 vstart in3 rst en cmp3 adc8
x4 sup 0 vstart in4 rst en cmp4 adc8
x5 sup 0 vstart in5 rst en cmp5 adc8
x6 sup 0 vstart in6 rst en cmp6 adc8
x7 sup 0 vstart in7 rst en cmp7 adc8
.csparam vdd={vdd}
.csparam t0={t0}
.csparam tend={tend}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
let vstop = 0.6*vdd
stop when v(cmp7) > $&vstop
tran 1n $&tend 0 1n
let th = vdd/2
meas tran trip_1 when v(cmp1)=$&th rise=1 from=$&t0
meas tran trip_2 when v(cmp2)=$&th rise=1 from=$&t0
meas tran trip_3 when v(cmp3)=$&th rise=1 from=$&t0
meas tran trip_4 when v(cmp4)=$&th rise=1 from=$&t0
meas tran trip_5 when v(cmp5)=$&th rise=1 from=$&t0
meas tran trip_6 when v(cmp6)=$&th rise=1 from=$&t0
meas tran trip_7 when v(cmp7)=$&th rise=1 from=$&t0
let vin_1 = v(in1)[0]
let vin_2 = v(in2)[0]
let vin_3 = v(in3)[0]
let vin_4 = v(in4)[0]
let vin_5 = v(in5)[0]
let vin_6 = v(in6)[0]
let vin_7 = v(in7)[0]
print t0 vin_1 trip_1 vin_2 trip_2 vin_3 trip_3 vin_4 trip_4 vin_5 trip_5 vin_6 trip_6 vin_7 trip_7 > trips.txt
wrdata ramps.txt v(x1.ramp) v(x2.ramp) v(x3.ramp) v(x4.ramp) v(x5.ramp) v(x6.ramp) v(x7.ramp)
.endc
.end
