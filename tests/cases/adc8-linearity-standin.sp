* adc8-linearity-standin: a linearity transient on the adc8 stand-in, writing trips.txt and ramps.txt
* The form benches/adc8/linearity.py asks of the linearity deck, run on
* tests/cases/adc8-standin.sp (no kit models) by tests/test_adc8_smoke.py: five cells at vin
* 0.7, 0.8, 0.9, 1.0, 1.1 V (vlo to vhi), each from its own VDD source, en high from the start,
* rst falling in all from clock edge 0 at t0 = 1 us as the smoke deck's dac_bridge lets it
* fall (vdd to 0 in 1 ns from the edge). Trip: cmp's first rise through vdd/2.
.param t0=1u tend=5u
vst vstart 0 {vstart}
ven en 0 {vdd}
vrst rst 0 pwl(0 {vdd} {t0} {vdd} {t0 + 1n} 0)
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vdd5 vdd5 0 {vdd}
vin1 in1 0 0.7
vin2 in2 0 0.8
vin3 in3 0 0.9
vin4 in4 0 1.0
vin5 in5 0 1.1
x1 vdd1 0 vstart in1 rst en cmp1 adc8
x2 vdd2 0 vstart in2 rst en cmp2 adc8
x3 vdd3 0 vstart in3 rst en cmp3 adc8
x4 vdd4 0 vstart in4 rst en cmp4 adc8
x5 vdd5 0 vstart in5 rst en cmp5 adc8
.csparam vdd={vdd}
.csparam t0={t0}
.csparam tend={tend}
.control
set numdgt=12
set wr_singlescale
set wr_vecnames
tran 0.2n $&tend 0 0.2n
let th = vdd/2
meas tran trip_1 when v(cmp1)=$&th rise=1 from=$&t0
meas tran trip_2 when v(cmp2)=$&th rise=1 from=$&t0
meas tran trip_3 when v(cmp3)=$&th rise=1 from=$&t0
meas tran trip_4 when v(cmp4)=$&th rise=1 from=$&t0
meas tran trip_5 when v(cmp5)=$&th rise=1 from=$&t0
let vin_1 = v(in1)[0]
let vin_2 = v(in2)[0]
let vin_3 = v(in3)[0]
let vin_4 = v(in4)[0]
let vin_5 = v(in5)[0]
print t0 vin_1 trip_1 vin_2 trip_2 vin_3 trip_3 vin_4 trip_4 vin_5 trip_5 > trips.txt
wrdata ramps.txt v(x1.ramp) v(x2.ramp) v(x3.ramp) v(x4.ramp) v(x5.ramp)
.endc
.end
