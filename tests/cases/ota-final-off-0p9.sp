* ota-final-off-0p9: a stand-in for the OTA for the enable bench's own test: after en rises, the
* output goes to 0.991 x v(inp) through 100 kOhm into the bench's 2 pF (time constant 0.2 us)
.subckt ota vdd vss inp inn out en
bdrive x vss v = v(en) > 0.9 ? 0.991*v(inp) : 0
rout x out 100k
.ends
