v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wl_driver.sch : wordline driver, NAND2 of ROW and WL_EN and inverter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {NAND2: row and enable PMOS in parallel, row NMOS below the enable NMOS} 80 -340 0 0 0.3 0.3 {}
C {ipin.sym} -200 -220 0 0 {name=p1 lab=ROW}
C {ipin.sym} -200 -190 0 0 {name=p2 lab=WL_EN}
C {opin.sym} -200 -160 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -100 0 0 {name=p5 lab=VSS}
C {devices/pfet_fingers.sym} 100 -200 0 0 {name=row_pmos cell=wl_driver width=nand_pmos_width length=length fingers=fingers}
C {lab_pin.sym} 120 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 -170 0 1 {name=l3 lab=nand}
C {lab_pin.sym} 80 -200 0 0 {name=l4 lab=ROW}
C {devices/pfet_fingers.sym} 260 -200 0 0 {name=enable_pmos cell=wl_driver width=nand_pmos_width length=length fingers=fingers}
C {lab_pin.sym} 280 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 -200 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 280 -170 0 1 {name=l7 lab=nand}
C {lab_pin.sym} 240 -200 0 0 {name=l8 lab=WL_EN}
C {devices/nfet_fingers.sym} 100 -60 0 0 {name=enable_nmos cell=wl_driver width=enable_nmos_width length=length fingers=enable_fingers}
C {lab_pin.sym} 120 -90 0 1 {name=l9 lab=nand}
C {lab_pin.sym} 120 -60 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 120 -30 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 80 -60 0 0 {name=l12 lab=WL_EN}
C {devices/nfet_fingers.sym} 100 60 0 0 {name=row_nmos cell=wl_driver width=row_nmos_width length=length fingers=fingers}
C {lab_pin.sym} 120 30 0 1 {name=l13 lab=stack}
C {lab_pin.sym} 120 60 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 120 90 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 80 60 0 0 {name=l16 lab=ROW}
C {devices/pfet_fingers.sym} 460 -200 0 0 {name=inverter_pmos cell=wl_driver width=inverter_pmos_width length=length fingers=fingers}
C {lab_pin.sym} 480 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 480 -200 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 480 -170 0 1 {name=l19 lab=WL}
C {lab_pin.sym} 440 -200 0 0 {name=l20 lab=nand}
C {devices/nfet_fingers.sym} 460 -60 0 0 {name=inverter_nmos cell=wl_driver width=inverter_nmos_width length=length fingers=fingers}
C {lab_pin.sym} 480 -90 0 1 {name=l21 lab=WL}
C {lab_pin.sym} 480 -60 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 480 -30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 440 -60 0 0 {name=l24 lab=nand}
