v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dout_latch.sch : NAND set/reset latch of the sense-amp outputs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Q = NAND(OUTB, QB), QB = NAND(OUT, Q); DOUT and DOUTB repeat Q and QB for the load} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} -80 -160 0 0 {name=p1 lab=OUT}
C {ipin.sym} -80 -130 0 0 {name=p2 lab=OUTB}
C {opin.sym} -80 -100 0 0 {name=p3 lab=DOUT}
C {iopin.sym} -80 -70 0 0 {name=p4 lab=VDD}
C {iopin.sym} -80 -40 0 0 {name=p5 lab=VSS}
C {devices/pfet.sym} 200 -260 0 0 {name=balance_up_input cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 220 -290 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 220 -230 0 1 {name=l3 lab=DOUTB}
C {lab_pin.sym} 220 -260 0 1 {name=l4 lab=VDD}
C {devices/pfet.sym} 360 -260 0 0 {name=balance_up_feedback cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 380 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 340 -260 0 0 {name=l6 lab=Q}
C {lab_pin.sym} 380 -230 0 1 {name=l7 lab=DOUTB}
C {lab_pin.sym} 380 -260 0 1 {name=l8 lab=VDD}
C {devices/nfet.sym} 200 0 0 0 {name=balance_down_input cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 220 -30 0 1 {name=l9 lab=DOUTB}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 220 30 0 1 {name=l11 lab=balance_stack}
C {lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {devices/nfet.sym} 200 160 0 0 {name=balance_down_feedback cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 220 130 0 1 {name=l13 lab=balance_stack}
C {lab_pin.sym} 180 160 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 220 190 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 160 0 1 {name=l16 lab=VSS}
C {devices/pfet.sym} 600 -260 0 0 {name=reset_up_input cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 620 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -260 0 0 {name=l18 lab=OUT}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=QB}
C {lab_pin.sym} 620 -260 0 1 {name=l20 lab=VDD}
C {devices/pfet.sym} 760 -260 0 0 {name=reset_up_feedback cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 780 -290 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 740 -260 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 780 -230 0 1 {name=l23 lab=QB}
C {lab_pin.sym} 780 -260 0 1 {name=l24 lab=VDD}
C {devices/nfet.sym} 600 0 0 0 {name=reset_down_input cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=OUT}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=reset_stack}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
C {devices/nfet.sym} 600 160 0 0 {name=reset_down_feedback cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 620 130 0 1 {name=l29 lab=reset_stack}
C {lab_pin.sym} 580 160 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 620 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 160 0 1 {name=l32 lab=VSS}
C {devices/pfet.sym} 1000 -260 0 0 {name=set_up_input cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 1020 -290 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 980 -260 0 0 {name=l34 lab=OUTB}
C {lab_pin.sym} 1020 -230 0 1 {name=l35 lab=Q}
C {lab_pin.sym} 1020 -260 0 1 {name=l36 lab=VDD}
C {devices/pfet.sym} 1160 -260 0 0 {name=set_up_feedback cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 1180 -290 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1140 -260 0 0 {name=l38 lab=QB}
C {lab_pin.sym} 1180 -230 0 1 {name=l39 lab=Q}
C {lab_pin.sym} 1180 -260 0 1 {name=l40 lab=VDD}
C {devices/nfet.sym} 1000 0 0 0 {name=set_down_input cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 1020 -30 0 1 {name=l41 lab=Q}
C {lab_pin.sym} 980 0 0 0 {name=l42 lab=OUTB}
C {lab_pin.sym} 1020 30 0 1 {name=l43 lab=set_stack}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=VSS}
C {devices/nfet.sym} 1000 160 0 0 {name=set_down_feedback cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 1020 130 0 1 {name=l45 lab=set_stack}
C {lab_pin.sym} 980 160 0 0 {name=l46 lab=QB}
C {lab_pin.sym} 1020 190 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 160 0 1 {name=l48 lab=VSS}
C {devices/pfet.sym} 1400 -260 0 0 {name=drive_up_input cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1420 -290 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 1380 -260 0 0 {name=l50 lab=OUTB}
C {lab_pin.sym} 1420 -230 0 1 {name=l51 lab=DOUT}
C {lab_pin.sym} 1420 -260 0 1 {name=l52 lab=VDD}
C {devices/pfet.sym} 1560 -260 0 0 {name=drive_up_feedback cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1580 -290 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 1540 -260 0 0 {name=l54 lab=QB}
C {lab_pin.sym} 1580 -230 0 1 {name=l55 lab=DOUT}
C {lab_pin.sym} 1580 -260 0 1 {name=l56 lab=VDD}
C {devices/nfet.sym} 1400 0 0 0 {name=drive_down_input cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1420 -30 0 1 {name=l57 lab=DOUT}
C {lab_pin.sym} 1380 0 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1420 30 0 1 {name=l59 lab=drive_stack}
C {lab_pin.sym} 1420 0 0 1 {name=l60 lab=VSS}
C {devices/nfet.sym} 1400 160 0 0 {name=drive_down_feedback cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1420 130 0 1 {name=l61 lab=drive_stack}
C {lab_pin.sym} 1380 160 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 1420 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1420 160 0 1 {name=l64 lab=VSS}
