v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sense_amp.sch : StrongARM latch sense amp, gate inputs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {BLB under OUT and BL under OUTB; SAE low resets OUT, OUTB, X and Y to VDD} 0 -380 0 0 0.3 0.3 {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=BL}
C {iopin.sym} -80 -130 0 0 {name=p2 lab=BLB}
C {ipin.sym} -80 -100 0 0 {name=p3 lab=SAE}
C {opin.sym} -80 -70 0 0 {name=p4 lab=OUT}
C {opin.sym} -80 -40 0 0 {name=p5 lab=OUTB}
C {iopin.sym} -80 -10 0 0 {name=p6 lab=VDD}
C {iopin.sym} -80 20 0 0 {name=p7 lab=VSS}
C {devices/pfet.sym} 100 -280 0 0 {name=reset_out cell=sense_amp size=reset_output}
C {lab_pin.sym} 120 -310 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 80 -280 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 120 -250 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 120 -280 0 1 {name=l4 lab=VDD}
C {devices/pfet.sym} 500 -280 0 1 {name=reset_outb cell=sense_amp size=reset_output}
C {lab_pin.sym} 480 -310 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 520 -280 0 1 {name=l6 lab=SAE}
C {lab_pin.sym} 480 -250 0 0 {name=l7 lab=OUTB}
C {lab_pin.sym} 480 -280 0 0 {name=l8 lab=VDD}
C {devices/pfet.sym} 200 -160 0 0 {name=latch_p_a cell=sense_amp size=latch_p}
C {lab_pin.sym} 220 -190 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 180 -160 0 0 {name=l10 lab=OUTB}
C {lab_pin.sym} 220 -130 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 220 -160 0 1 {name=l12 lab=VDD}
C {devices/pfet.sym} 400 -160 0 1 {name=latch_p_b cell=sense_amp size=latch_p}
C {lab_pin.sym} 380 -190 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 420 -160 0 1 {name=l14 lab=OUT}
C {lab_pin.sym} 380 -130 0 0 {name=l15 lab=OUTB}
C {lab_pin.sym} 380 -160 0 0 {name=l16 lab=VDD}
C {devices/nfet.sym} 200 -40 0 0 {name=latch_n_a cell=sense_amp size=latch_n}
C {lab_pin.sym} 220 -70 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 180 -40 0 0 {name=l18 lab=OUTB}
C {lab_pin.sym} 220 -10 0 1 {name=l19 lab=X}
C {lab_pin.sym} 220 -40 0 1 {name=l20 lab=VSS}
C {devices/nfet.sym} 400 -40 0 1 {name=latch_n_b cell=sense_amp size=latch_n}
C {lab_pin.sym} 380 -70 0 0 {name=l21 lab=OUTB}
C {lab_pin.sym} 420 -40 0 1 {name=l22 lab=OUT}
C {lab_pin.sym} 380 -10 0 0 {name=l23 lab=Y}
C {lab_pin.sym} 380 -40 0 0 {name=l24 lab=VSS}
C {devices/pfet.sym} 0 80 0 0 {name=reset_x cell=sense_amp size=reset_inner}
C {lab_pin.sym} 20 50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 80 0 0 {name=l26 lab=SAE}
C {lab_pin.sym} 20 110 0 1 {name=l27 lab=X}
C {lab_pin.sym} 20 80 0 1 {name=l28 lab=VDD}
C {devices/pfet.sym} 600 80 0 1 {name=reset_y cell=sense_amp size=reset_inner}
C {lab_pin.sym} 580 50 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 620 80 0 1 {name=l30 lab=SAE}
C {lab_pin.sym} 580 110 0 0 {name=l31 lab=Y}
C {lab_pin.sym} 580 80 0 0 {name=l32 lab=VDD}
C {devices/nfet.sym} 200 80 0 0 {name=input_blb cell=sense_amp size=input_blb}
C {lab_pin.sym} 220 50 0 1 {name=l33 lab=X}
C {lab_pin.sym} 180 80 0 0 {name=l34 lab=BLB}
C {lab_pin.sym} 220 110 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 220 80 0 1 {name=l36 lab=VSS}
C {devices/nfet.sym} 400 80 0 1 {name=input_bl cell=sense_amp size=input_bl}
C {lab_pin.sym} 380 50 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 420 80 0 1 {name=l38 lab=BL}
C {lab_pin.sym} 380 110 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 380 80 0 0 {name=l40 lab=VSS}
C {devices/nfet.sym} 300 200 0 0 {name=tail cell=sense_amp size=tail}
C {lab_pin.sym} 320 170 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 280 200 0 0 {name=l42 lab=SAE}
C {lab_pin.sym} 320 230 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l44 lab=VSS}
