* ramp: the integrator's ramp after reset: slope, linearity and start error
* en is high from the start and rst high until t0 = 1 us, so the transient starts from the
* operating point with out held at vstart. rst falls in 1 ns with its middle at t0 (a fast edge:
* rst crosses vdd/2 at t0). Time points at most 5 ns apart. The run stops at the first time
* point where out passes vhi + 10 mV, just past vhi; else at tend = t0 + 6 us: the slowest
* allowed slope, 0.084 V/us, takes out from vstart to vhi (0.42 V) in 5.0 us, so a ramp down to
* 0.07 V/us (0.42 V in 6 us) still reaches vhi and gives its own, failing, slope.
* The deck writes, in its run folder, out's waveform (ramp_out.txt: wrdata's time and v(out) in
* the ngspice time points) and the values it used (ramp_par.txt: t0_s, vstart_v, vlo_v, vhi_v).
* The figures come from benches/integrator/ramp_fit.py, run after the deck (signoff's post):
* the least-squares line through out from its first time point at or above vlo after t0 to its
* last before out passes vhi gives slope_vus (its slope), nonlin_mv (the largest distance of out
* from it), offset_mv (its value at t0 minus vstart) and start_mv (the magnitude of offset_mv).
* A ramp that never reaches vlo, or never passes vhi by tend, makes the script fail: no figure.
* Prints nothing itself.
.param t0=1u tend=7u
vsup vdd 0 {vdd}
ven en 0 {vdd}
vst vstart 0 {vstart}
vrst rst 0 pwl(0 {vdd} {t0 - 0.5n} {vdd} {t0 + 0.5n} 0)
xint vdd 0 vstart rst out en integrator
cload out 0 {cload}
.nodeset v(out)={vstart}
* the deck's node vstart is also a vector of each analysis: the values go by other names
.csparam t0_s={t0}
.csparam tend_s={tend}
.csparam vstart_v={vstart}
.csparam vlo_v={vlo}
.csparam vhi_v={vhi}
.control
let vstop = vhi_v + 10m
stop when v(out) > $&vstop
tran 5n $&tend_s
set wr_singlescale
set wr_vecnames
wrdata ramp_out.txt v(out)
* print, not echo: echo gives 6 digits, print numdgt's (signoff's start-up file sets 10)
print t0_s > ramp_par.txt
print vstart_v >> ramp_par.txt
print vlo_v >> ramp_par.txt
print vhi_v >> ramp_par.txt
.endc
.end
