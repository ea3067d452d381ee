v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_replica.sch : bitcell with QB tied to VDD, on RWL
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {QB tied to VDD, so Q holds a zero on its pull-down} 0 -240 0 0 0.3 0.3 {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=RBL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=BLB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=RWL}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=VSS}
C {devices/nfet.sym} 40 0 0 0 {name=access_left cell=bitcell size=access}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=RBL}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=RWL}
C {lab_pin.sym} 60 30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {devices/pfet.sym} 200 -60 0 0 {name=pull_up_left cell=bitcell size=pull_up}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -30 0 1 {name=l7 lab=Q}
C {lab_pin.sym} 180 -60 0 0 {name=l8 lab=VDD}
C {devices/nfet.sym} 200 60 0 0 {name=pull_down_left cell=bitcell size=pull_down}
C {lab_pin.sym} 220 30 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 220 60 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 220 90 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 180 60 0 0 {name=l12 lab=VDD}
C {devices/pfet.sym} 400 -60 0 1 {name=pull_up_right cell=bitcell size=pull_up}
C {lab_pin.sym} 380 -90 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 380 -30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 420 -60 0 1 {name=l16 lab=Q}
C {devices/nfet.sym} 400 60 0 1 {name=pull_down_right cell=bitcell size=pull_down}
C {lab_pin.sym} 380 30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 380 60 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 380 90 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 60 0 1 {name=l20 lab=Q}
C {devices/nfet.sym} 560 0 0 1 {name=access_right cell=bitcell size=access}
C {lab_pin.sym} 540 -30 0 0 {name=l21 lab=BLB}
C {lab_pin.sym} 580 0 0 1 {name=l22 lab=RWL}
C {lab_pin.sym} 540 30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l24 lab=VSS}
