v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* fo4_inverter.sch : unit inverter of the fan-out bench
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -80 -160 0 0 {name=p1 lab=A}
C {opin.sym} -80 -130 0 0 {name=p2 lab=Y}
C {iopin.sym} -80 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=VSS}
C {devices/pfet.sym} 100 -60 0 0 {name=pull_up cell=fo4_inverter size=pull_up}
C {lab_pin.sym} 120 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -60 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -30 0 1 {name=l3 lab=Y}
C {lab_pin.sym} 80 -60 0 0 {name=l4 lab=A}
C {devices/nfet.sym} 100 60 0 0 {name=pull_down cell=fo4_inverter size=pull_down}
C {lab_pin.sym} 120 30 0 1 {name=l5 lab=Y}
C {lab_pin.sym} 120 60 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 80 60 0 0 {name=l8 lab=A}
