v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* matched_pair.sch : two NMOS devices with a common source
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=DA}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=DB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=GA}
C {ipin.sym} -80 -70 0 0 {name=p4 lab=GB}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=S}
C {iopin.sym} -80 -10 0 0 {name=p6 lab=VSS}
C {devices/nfet_fingers.sym} 100 0 0 0 {name=device_a cell=matched_pair width=finger_width length=length fingers=fingers}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=DA}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=GA}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {devices/nfet_fingers.sym} 300 0 0 1 {name=device_b cell=matched_pair width=finger_width length=length fingers=fingers}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=DB}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=GB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=S}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
