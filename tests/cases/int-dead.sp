* int-dead: stand-in integrator whose output is held at vss whatever its inputs, en and rst
.subckt integrator vdd vss vstart rst out en
rdead out vss 1k
.ends
