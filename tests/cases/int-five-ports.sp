* int-five-ports: an integrator subcircuit without its en port, which every integrator bench must refuse
.subckt integrator vdd vss vstart rst out
rdead out vss 1k
.ends
