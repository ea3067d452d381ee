v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* precharge.sch : bitline precharge and equaliser
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=BLB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=PRE_B}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=VDD}
C {devices/pfet.sym} 100 0 0 0 {name=precharge_bl cell=precharge size=finger}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=PRE_B}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VDD}
C {devices/pfet.sym} 300 0 0 0 {name=equaliser cell=precharge size=finger}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=BLB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PRE_B}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {devices/pfet.sym} 500 0 0 0 {name=precharge_blb cell=precharge size=finger}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=PRE_B}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=BLB}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
