v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell.sch : six-transistor SRAM bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 220 -30 220 30 {lab=Q}
N 180 -60 180 60 {lab=QB}
N 380 -30 380 30 {lab=QB}
N 420 -60 420 60 {lab=Q}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=BLB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=WL}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=VSS}
C {devices/nfet.sym} 40 0 0 0 {name=access_left cell=bitcell size=access}
C {lab_pin.sym} 60 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 20 0 0 0 {name=l2 lab=WL}
C {lab_pin.sym} 60 30 0 1 {name=l3 lab=Q}
C {lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {devices/pfet.sym} 200 -60 0 0 {name=pull_up_left cell=bitcell size=pull_up}
C {lab_pin.sym} 220 -90 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 220 -60 0 1 {name=l6 lab=VDD}
C {devices/nfet.sym} 200 60 0 0 {name=pull_down_left cell=bitcell size=pull_down}
C {lab_pin.sym} 220 90 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 60 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l9 lab=Q}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=QB}
C {devices/pfet.sym} 400 -60 0 1 {name=pull_up_right cell=bitcell size=pull_up}
C {lab_pin.sym} 380 -90 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 380 -60 0 0 {name=l12 lab=VDD}
C {devices/nfet.sym} 400 60 0 1 {name=pull_down_right cell=bitcell size=pull_down}
C {lab_pin.sym} 380 90 0 0 {name=l13 lab=VSS}
C {lab_pin.sym} 380 60 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=QB}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=Q}
C {devices/nfet.sym} 560 0 0 1 {name=access_right cell=bitcell size=access}
C {lab_pin.sym} 540 -30 0 0 {name=l17 lab=BLB}
C {lab_pin.sym} 580 0 0 1 {name=l18 lab=WL}
C {lab_pin.sym} 540 30 0 0 {name=l19 lab=QB}
C {lab_pin.sym} 540 0 0 0 {name=l20 lab=VSS}
