v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* column_mux.sch : transmission gates from the bitlines to the sense lines
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=BLB}
C {iopin.sym} -80 -100 0 0 {name=p3 lab=SBL}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=SBLB}
C {ipin.sym} -80 -40 0 0 {name=p5 lab=COL}
C {ipin.sym} -80 -10 0 0 {name=p6 lab=COL_B}
C {iopin.sym} -80 20 0 0 {name=p7 lab=VDD}
C {iopin.sym} -80 50 0 0 {name=p8 lab=VSS}
C {devices/nfet.sym} 100 0 0 0 {name=pass_bl_n cell=column_mux size=nfet}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=BL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=COL}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=SBL}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {devices/pfet.sym} 300 0 0 0 {name=pass_bl_p cell=column_mux size=pfet}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=SBL}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=COL_B}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=BL}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VDD}
C {devices/nfet.sym} 500 0 0 0 {name=pass_blb_n cell=column_mux size=nfet}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=BLB}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=COL}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=SBLB}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VSS}
C {devices/pfet.sym} 700 0 0 0 {name=pass_blb_p cell=column_mux size=pfet}
C {lab_pin.sym} 720 -30 0 1 {name=l13 lab=SBLB}
C {lab_pin.sym} 680 0 0 0 {name=l14 lab=COL_B}
C {lab_pin.sym} 720 30 0 1 {name=l15 lab=BLB}
C {lab_pin.sym} 720 0 0 1 {name=l16 lab=VDD}
