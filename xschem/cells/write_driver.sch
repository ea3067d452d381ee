v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_driver.sch : din and we into the pull-down of SBL or SBLB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=SBL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=SBLB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=DIN}
C {ipin.sym} -80 -70 0 0 {name=p4 lab=WE}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=VDD}
C {iopin.sym} -80 -10 0 0 {name=p6 lab=VSS}
C {devices/nfet.sym} 100 0 0 0 {name=enable_sbl cell=write_driver size=pull_down}
C {lab_pin.sym} 120 -30 0 1 {name=l1 lab=SBL}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=WE}
C {lab_pin.sym} 120 30 0 1 {name=l3 lab=sbl_tail}
C {lab_pin.sym} 120 0 0 1 {name=l4 lab=VSS}
C {devices/nfet.sym} 100 120 0 0 {name=data_sbl cell=write_driver size=pull_down}
C {lab_pin.sym} 120 90 0 1 {name=l5 lab=sbl_tail}
C {lab_pin.sym} 80 120 0 0 {name=l6 lab=din_b}
C {lab_pin.sym} 120 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 120 120 0 1 {name=l8 lab=VSS}
C {devices/nfet.sym} 300 0 0 0 {name=enable_sblb cell=write_driver size=pull_down}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=SBLB}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=WE}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=sblb_tail}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {devices/nfet.sym} 300 120 0 0 {name=data_sblb cell=write_driver size=pull_down}
C {lab_pin.sym} 320 90 0 1 {name=l13 lab=sblb_tail}
C {lab_pin.sym} 280 120 0 0 {name=l14 lab=DIN}
C {lab_pin.sym} 320 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 120 0 1 {name=l16 lab=VSS}
C {devices/pfet.sym} 500 0 0 0 {name=inverter_p cell=write_driver size=inverter_pfet}
C {lab_pin.sym} 520 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l18 lab=DIN}
C {lab_pin.sym} 520 30 0 1 {name=l19 lab=din_b}
C {lab_pin.sym} 520 0 0 1 {name=l20 lab=VDD}
C {devices/nfet.sym} 500 120 0 0 {name=inverter_n cell=write_driver size=inverter_nfet}
C {lab_pin.sym} 520 90 0 1 {name=l21 lab=din_b}
C {lab_pin.sym} 480 120 0 0 {name=l22 lab=DIN}
C {lab_pin.sym} 520 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 120 0 1 {name=l24 lab=VSS}
