v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dout_latch.sch : SAE-gated OAI21 latch of the sense-amp outputs
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Q = NOT((OUTB OR SAE_B) AND QB), QB = NOT((OUT OR SAE_B) AND Q); DOUT and DOUTB likewise from DOUTB and Q} 0 -460 0 0 0.3 0.3 {}
T {SAE low: every gate inverts its feedback and ignores OUT and OUTB} 0 -420 0 0 0.3 0.3 {}
C {ipin.sym} -80 -190 0 0 {name=p1 lab=OUT}
C {ipin.sym} -80 -160 0 0 {name=p2 lab=OUTB}
C {ipin.sym} -80 -130 0 0 {name=p3 lab=SAE}
C {opin.sym} -80 -100 0 0 {name=p4 lab=DOUT}
C {iopin.sym} -80 -70 0 0 {name=p5 lab=VDD}
C {iopin.sym} -80 -40 0 0 {name=p6 lab=VSS}
C {devices/nfet.sym} 200 0 0 0 {name=inverter_down cell=dout_latch size=inverter_pull_down}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=SAE_B}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=SAE}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=VSS}
C {devices/pfet.sym} 200 -260 0 0 {name=inverter_up cell=dout_latch size=inverter_pull_up}
C {lab_pin.sym} 220 -290 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -260 0 0 {name=l6 lab=SAE}
C {lab_pin.sym} 220 -230 0 1 {name=l7 lab=SAE_B}
C {lab_pin.sym} 220 -260 0 1 {name=l8 lab=VDD}
C {devices/pfet.sym} 500 -260 0 0 {name=reset_up_input cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 520 -290 0 1 {name=l9 lab=reset_chain}
C {lab_pin.sym} 480 -260 0 0 {name=l10 lab=OUT}
C {lab_pin.sym} 520 -230 0 1 {name=l11 lab=QB}
C {lab_pin.sym} 520 -260 0 1 {name=l12 lab=VDD}
C {devices/pfet.sym} 660 -260 0 0 {name=reset_up_enable cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 680 -290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 640 -260 0 0 {name=l14 lab=SAE_B}
C {lab_pin.sym} 680 -230 0 1 {name=l15 lab=reset_chain}
C {lab_pin.sym} 680 -260 0 1 {name=l16 lab=VDD}
C {devices/pfet.sym} 820 -260 0 0 {name=reset_up_feedback cell=dout_latch size=latch_feedback_up}
C {lab_pin.sym} 840 -290 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 800 -260 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 840 -230 0 1 {name=l19 lab=QB}
C {lab_pin.sym} 840 -260 0 1 {name=l20 lab=VDD}
C {devices/nfet.sym} 500 0 0 0 {name=reset_down_input cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 520 -30 0 1 {name=l21 lab=QB}
C {lab_pin.sym} 480 0 0 0 {name=l22 lab=OUT}
C {lab_pin.sym} 520 30 0 1 {name=l23 lab=reset_stack}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=VSS}
C {devices/nfet.sym} 660 0 0 0 {name=reset_down_enable cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 680 -30 0 1 {name=l25 lab=QB}
C {lab_pin.sym} 640 0 0 0 {name=l26 lab=SAE_B}
C {lab_pin.sym} 680 30 0 1 {name=l27 lab=reset_stack}
C {lab_pin.sym} 680 0 0 1 {name=l28 lab=VSS}
C {devices/nfet.sym} 820 160 0 0 {name=reset_down_feedback cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 840 130 0 1 {name=l29 lab=reset_stack}
C {lab_pin.sym} 800 160 0 0 {name=l30 lab=Q}
C {lab_pin.sym} 840 190 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 840 160 0 1 {name=l32 lab=VSS}
C {devices/pfet.sym} 1100 -260 0 0 {name=balance_up_input cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1120 -290 0 1 {name=l33 lab=balance_chain}
C {lab_pin.sym} 1080 -260 0 0 {name=l34 lab=OUT}
C {lab_pin.sym} 1120 -230 0 1 {name=l35 lab=DOUTB}
C {lab_pin.sym} 1120 -260 0 1 {name=l36 lab=VDD}
C {devices/pfet.sym} 1260 -260 0 0 {name=balance_up_enable cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1280 -290 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1240 -260 0 0 {name=l38 lab=SAE_B}
C {lab_pin.sym} 1280 -230 0 1 {name=l39 lab=balance_chain}
C {lab_pin.sym} 1280 -260 0 1 {name=l40 lab=VDD}
C {devices/pfet.sym} 1420 -260 0 0 {name=balance_up_feedback cell=dout_latch size=driver_feedback_up}
C {lab_pin.sym} 1440 -290 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1400 -260 0 0 {name=l42 lab=Q}
C {lab_pin.sym} 1440 -230 0 1 {name=l43 lab=DOUTB}
C {lab_pin.sym} 1440 -260 0 1 {name=l44 lab=VDD}
C {devices/nfet.sym} 1100 0 0 0 {name=balance_down_input cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1120 -30 0 1 {name=l45 lab=DOUTB}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=OUT}
C {lab_pin.sym} 1120 30 0 1 {name=l47 lab=balance_stack}
C {lab_pin.sym} 1120 0 0 1 {name=l48 lab=VSS}
C {devices/nfet.sym} 1260 0 0 0 {name=balance_down_enable cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1280 -30 0 1 {name=l49 lab=DOUTB}
C {lab_pin.sym} 1240 0 0 0 {name=l50 lab=SAE_B}
C {lab_pin.sym} 1280 30 0 1 {name=l51 lab=balance_stack}
C {lab_pin.sym} 1280 0 0 1 {name=l52 lab=VSS}
C {devices/nfet.sym} 1420 160 0 0 {name=balance_down_feedback cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1440 130 0 1 {name=l53 lab=balance_stack}
C {lab_pin.sym} 1400 160 0 0 {name=l54 lab=Q}
C {lab_pin.sym} 1440 190 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1440 160 0 1 {name=l56 lab=VSS}
C {devices/pfet.sym} 1700 -260 0 0 {name=drive_up_input cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1720 -290 0 1 {name=l57 lab=drive_chain}
C {lab_pin.sym} 1680 -260 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 1720 -230 0 1 {name=l59 lab=DOUT}
C {lab_pin.sym} 1720 -260 0 1 {name=l60 lab=VDD}
C {devices/pfet.sym} 1860 -260 0 0 {name=drive_up_enable cell=dout_latch size=driver_pull_up}
C {lab_pin.sym} 1880 -290 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1840 -260 0 0 {name=l62 lab=SAE_B}
C {lab_pin.sym} 1880 -230 0 1 {name=l63 lab=drive_chain}
C {lab_pin.sym} 1880 -260 0 1 {name=l64 lab=VDD}
C {devices/pfet.sym} 2020 -260 0 0 {name=drive_up_feedback cell=dout_latch size=driver_feedback_up}
C {lab_pin.sym} 2040 -290 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 2000 -260 0 0 {name=l66 lab=DOUTB}
C {lab_pin.sym} 2040 -230 0 1 {name=l67 lab=DOUT}
C {lab_pin.sym} 2040 -260 0 1 {name=l68 lab=VDD}
C {devices/nfet.sym} 1700 0 0 0 {name=drive_down_input cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1720 -30 0 1 {name=l69 lab=DOUT}
C {lab_pin.sym} 1680 0 0 0 {name=l70 lab=OUTB}
C {lab_pin.sym} 1720 30 0 1 {name=l71 lab=drive_stack}
C {lab_pin.sym} 1720 0 0 1 {name=l72 lab=VSS}
C {devices/nfet.sym} 1860 0 0 0 {name=drive_down_enable cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 1880 -30 0 1 {name=l73 lab=DOUT}
C {lab_pin.sym} 1840 0 0 0 {name=l74 lab=SAE_B}
C {lab_pin.sym} 1880 30 0 1 {name=l75 lab=drive_stack}
C {lab_pin.sym} 1880 0 0 1 {name=l76 lab=VSS}
C {devices/nfet.sym} 2020 160 0 0 {name=drive_down_feedback cell=dout_latch size=driver_pull_down}
C {lab_pin.sym} 2040 130 0 1 {name=l77 lab=drive_stack}
C {lab_pin.sym} 2000 160 0 0 {name=l78 lab=DOUTB}
C {lab_pin.sym} 2040 190 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2040 160 0 1 {name=l80 lab=VSS}
C {devices/pfet.sym} 2300 -260 0 0 {name=set_up_input cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 2320 -290 0 1 {name=l81 lab=set_chain}
C {lab_pin.sym} 2280 -260 0 0 {name=l82 lab=OUTB}
C {lab_pin.sym} 2320 -230 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 2320 -260 0 1 {name=l84 lab=VDD}
C {devices/pfet.sym} 2460 -260 0 0 {name=set_up_enable cell=dout_latch size=latch_pull_up}
C {lab_pin.sym} 2480 -290 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2440 -260 0 0 {name=l86 lab=SAE_B}
C {lab_pin.sym} 2480 -230 0 1 {name=l87 lab=set_chain}
C {lab_pin.sym} 2480 -260 0 1 {name=l88 lab=VDD}
C {devices/pfet.sym} 2620 -260 0 0 {name=set_up_feedback cell=dout_latch size=latch_feedback_up}
C {lab_pin.sym} 2640 -290 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2600 -260 0 0 {name=l90 lab=QB}
C {lab_pin.sym} 2640 -230 0 1 {name=l91 lab=Q}
C {lab_pin.sym} 2640 -260 0 1 {name=l92 lab=VDD}
C {devices/nfet.sym} 2300 0 0 0 {name=set_down_input cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 2320 -30 0 1 {name=l93 lab=Q}
C {lab_pin.sym} 2280 0 0 0 {name=l94 lab=OUTB}
C {lab_pin.sym} 2320 30 0 1 {name=l95 lab=set_stack}
C {lab_pin.sym} 2320 0 0 1 {name=l96 lab=VSS}
C {devices/nfet.sym} 2460 0 0 0 {name=set_down_enable cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 2480 -30 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 2440 0 0 0 {name=l98 lab=SAE_B}
C {lab_pin.sym} 2480 30 0 1 {name=l99 lab=set_stack}
C {lab_pin.sym} 2480 0 0 1 {name=l100 lab=VSS}
C {devices/nfet.sym} 2620 160 0 0 {name=set_down_feedback cell=dout_latch size=latch_pull_down}
C {lab_pin.sym} 2640 130 0 1 {name=l101 lab=set_stack}
C {lab_pin.sym} 2600 160 0 0 {name=l102 lab=QB}
C {lab_pin.sym} 2640 190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2640 160 0 1 {name=l104 lab=VSS}
