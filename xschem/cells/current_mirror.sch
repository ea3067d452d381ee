v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* current_mirror.sch : NMOS mirror, reference diode-connected
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=IREF}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=IOUT}
C {iopin.sym} -80 -100 0 0 {name=p3 lab=VSS}
C {devices/nfet_fingers.sym} 100 0 0 0 {name=reference cell=current_mirror width=finger_width length=length fingers=reference_fingers}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=IREF}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {devices/nfet_fingers.sym} 300 0 0 1 {name=output cell=current_mirror width=finger_width length=length fingers=output_fingers}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=IOUT}
C {lab_pin.sym} 320 0 0 1 {name=l6 lab=IREF}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
