v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dummy_row_cell.sch : bitcell with its wordline tied to ground
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -130 0 0 {name=p2 lab=BLB}
C {iopin.sym} -200 -100 0 0 {name=p3 lab=VDD}
C {iopin.sym} -200 -70 0 0 {name=p4 lab=VSS}
C {cells/bitcell.sym} 0 0 0 0 {name=xcell}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=BL}
C {lab_pin.sym} 80 -20 0 1 {name=l2 lab=BLB}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 0 -80 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 0 80 0 1 {name=l5 lab=VSS}
