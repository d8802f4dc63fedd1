v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {integrator.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 0 0 {name=p1 lab=VDDA}
C {iopin.sym} 0 80 0 0 {name=p2 lab=GND}
C {ipin.sym} -80 -30 0 0 {name=p3 lab=VSTART}
C {ipin.sym} -80 0 0 0 {name=p4 lab=RST}
C {opin.sym} 80 -30 0 0 {name=p5 lab=RAMP}
C {ipin.sym} -80 30 0 0 {name=p6 lab=EN}
