v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* fo4.sch : unit inverter delay at fan-out one and four
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {shaper, driver of fan-out h, inverter under test, h loads, h * h far loads} 200 -300 0 0 0.3 0.3 {}
T {fan-out 1} 200 -220 0 0 0.3 0.3 {}
T {fan-out 4} 200 130 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l0 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vin value="pulse(0 \{vdd\} 200p 50p 50p 1n 2n)"}
C {lab_pin.sym} 100 -30 0 1 {name=l2 lab=in}
C {gnd.sym} 100 30 0 0 {name=l00 lab=0}
C {cells/fo4_inverter.sym} 250 -100 0 0 {name=xshaper_1}
C {lab_pin.sym} 190 -100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 310 -100 0 1 {name=l4 lab=drive_1}
C {lab_pin.sym} 250 -160 0 1 {name=l5 lab=vdd}
C {gnd.sym} 250 -40 0 0 {name=l5g lab=0}
C {cells/fo4_inverter.sym} 450 -100 0 0 {name=xdriver_1}
C {lab_pin.sym} 390 -100 0 0 {name=l6 lab=drive_1}
C {lab_pin.sym} 510 -100 0 1 {name=l7 lab=driven_1}
C {lab_pin.sym} 450 -160 0 1 {name=l8 lab=vdd}
C {gnd.sym} 450 -40 0 0 {name=l8g lab=0}
C {cells/fo4_inverter.sym} 650 -100 0 0 {name=xtest_1}
C {lab_pin.sym} 590 -100 0 0 {name=l9 lab=driven_1}
C {lab_pin.sym} 710 -100 0 1 {name=l10 lab=output_1}
C {lab_pin.sym} 650 -160 0 1 {name=l11 lab=vdd}
C {gnd.sym} 650 -40 0 0 {name=l11g lab=0}
C {cells/fo4_inverter.sym} 850 -100 0 0 {name=xload_1_1}
C {lab_pin.sym} 790 -100 0 0 {name=l12 lab=output_1}
C {lab_pin.sym} 910 -100 0 1 {name=l13 lab=load_1}
C {lab_pin.sym} 850 -160 0 1 {name=l14 lab=vdd}
C {gnd.sym} 850 -40 0 0 {name=l14g lab=0}
C {cells/fo4_inverter.sym} 1050 -100 0 0 {name=xfar_1_1}
C {lab_pin.sym} 990 -100 0 0 {name=l15 lab=load_1}
C {lab_pin.sym} 1110 -100 0 1 {name=l16 lab=far_1}
C {lab_pin.sym} 1050 -160 0 1 {name=l17 lab=vdd}
C {gnd.sym} 1050 -40 0 0 {name=l17g lab=0}
C {cells/fo4_inverter.sym} 250 250 0 0 {name=xshaper_4}
C {lab_pin.sym} 190 250 0 0 {name=l18 lab=in}
C {lab_pin.sym} 310 250 0 1 {name=l19 lab=drive_4}
C {lab_pin.sym} 250 190 0 1 {name=l20 lab=vdd}
C {gnd.sym} 250 310 0 0 {name=l20g lab=0}
C {cells/fo4_inverter.sym} 450 250 0 0 {name=xdriver_4}
C {lab_pin.sym} 390 250 0 0 {name=l21 lab=drive_4}
C {lab_pin.sym} 510 250 0 1 {name=l22 lab=driven_4}
C {lab_pin.sym} 450 190 0 1 {name=l23 lab=vdd}
C {gnd.sym} 450 310 0 0 {name=l23g lab=0}
C {cells/fo4_inverter.sym} 450 410 0 0 {name=xside_4_1}
C {lab_pin.sym} 390 410 0 0 {name=l24 lab=driven_4}
C {lab_pin.sym} 510 410 0 1 {name=l25 lab=side_4}
C {lab_pin.sym} 450 350 0 1 {name=l26 lab=vdd}
C {gnd.sym} 450 470 0 0 {name=l26g lab=0}
C {cells/fo4_inverter.sym} 450 570 0 0 {name=xside_4_2}
C {lab_pin.sym} 390 570 0 0 {name=l27 lab=driven_4}
C {lab_pin.sym} 510 570 0 1 {name=l28 lab=side_4}
C {lab_pin.sym} 450 510 0 1 {name=l29 lab=vdd}
C {gnd.sym} 450 630 0 0 {name=l29g lab=0}
C {cells/fo4_inverter.sym} 450 730 0 0 {name=xside_4_3}
C {lab_pin.sym} 390 730 0 0 {name=l30 lab=driven_4}
C {lab_pin.sym} 510 730 0 1 {name=l31 lab=side_4}
C {lab_pin.sym} 450 670 0 1 {name=l32 lab=vdd}
C {gnd.sym} 450 790 0 0 {name=l32g lab=0}
C {vsource.sym} 650 250 0 0 {name=Vprobe value=0}
C {lab_pin.sym} 650 220 0 1 {name=l33 lab=driven_4}
C {lab_pin.sym} 650 280 0 1 {name=l34 lab=input_4}
C {cells/fo4_inverter.sym} 800 250 0 0 {name=xtest_4}
C {lab_pin.sym} 740 250 0 0 {name=l35 lab=input_4}
C {lab_pin.sym} 860 250 0 1 {name=l36 lab=output_4}
C {lab_pin.sym} 800 190 0 1 {name=l37 lab=vdd}
C {gnd.sym} 800 310 0 0 {name=l37g lab=0}
C {cells/fo4_inverter.sym} 1000 250 0 0 {name=xload_4_1}
C {lab_pin.sym} 940 250 0 0 {name=l38 lab=output_4}
C {lab_pin.sym} 1060 250 0 1 {name=l39 lab=load_4}
C {lab_pin.sym} 1000 190 0 1 {name=l40 lab=vdd}
C {gnd.sym} 1000 310 0 0 {name=l40g lab=0}
C {cells/fo4_inverter.sym} 1000 410 0 0 {name=xload_4_2}
C {lab_pin.sym} 940 410 0 0 {name=l41 lab=output_4}
C {lab_pin.sym} 1060 410 0 1 {name=l42 lab=load_4}
C {lab_pin.sym} 1000 350 0 1 {name=l43 lab=vdd}
C {gnd.sym} 1000 470 0 0 {name=l43g lab=0}
C {cells/fo4_inverter.sym} 1000 570 0 0 {name=xload_4_3}
C {lab_pin.sym} 940 570 0 0 {name=l44 lab=output_4}
C {lab_pin.sym} 1060 570 0 1 {name=l45 lab=load_4}
C {lab_pin.sym} 1000 510 0 1 {name=l46 lab=vdd}
C {gnd.sym} 1000 630 0 0 {name=l46g lab=0}
C {cells/fo4_inverter.sym} 1000 730 0 0 {name=xload_4_4}
C {lab_pin.sym} 940 730 0 0 {name=l47 lab=output_4}
C {lab_pin.sym} 1060 730 0 1 {name=l48 lab=load_4}
C {lab_pin.sym} 1000 670 0 1 {name=l49 lab=vdd}
C {gnd.sym} 1000 790 0 0 {name=l49g lab=0}
C {cells/fo4_inverter.sym} 1200 250 0 0 {name=xfar_4_1}
C {lab_pin.sym} 1140 250 0 0 {name=l50 lab=load_4}
C {lab_pin.sym} 1260 250 0 1 {name=l51 lab=far_4}
C {lab_pin.sym} 1200 190 0 1 {name=l52 lab=vdd}
C {gnd.sym} 1200 310 0 0 {name=l52g lab=0}
C {cells/fo4_inverter.sym} 1200 410 0 0 {name=xfar_4_2}
C {lab_pin.sym} 1140 410 0 0 {name=l53 lab=load_4}
C {lab_pin.sym} 1260 410 0 1 {name=l54 lab=far_4}
C {lab_pin.sym} 1200 350 0 1 {name=l55 lab=vdd}
C {gnd.sym} 1200 470 0 0 {name=l55g lab=0}
C {cells/fo4_inverter.sym} 1200 570 0 0 {name=xfar_4_3}
C {lab_pin.sym} 1140 570 0 0 {name=l56 lab=load_4}
C {lab_pin.sym} 1260 570 0 1 {name=l57 lab=far_4}
C {lab_pin.sym} 1200 510 0 1 {name=l58 lab=vdd}
C {gnd.sym} 1200 630 0 0 {name=l58g lab=0}
C {cells/fo4_inverter.sym} 1200 730 0 0 {name=xfar_4_4}
C {lab_pin.sym} 1140 730 0 0 {name=l59 lab=load_4}
C {lab_pin.sym} 1260 730 0 1 {name=l60 lab=far_4}
C {lab_pin.sym} 1200 670 0 1 {name=l61 lab=vdd}
C {gnd.sym} 1200 790 0 0 {name=l61g lab=0}
C {cells/fo4_inverter.sym} 1400 250 0 0 {name=xfar_4_5}
C {lab_pin.sym} 1340 250 0 0 {name=l62 lab=load_4}
C {lab_pin.sym} 1460 250 0 1 {name=l63 lab=far_4}
C {lab_pin.sym} 1400 190 0 1 {name=l64 lab=vdd}
C {gnd.sym} 1400 310 0 0 {name=l64g lab=0}
C {cells/fo4_inverter.sym} 1400 410 0 0 {name=xfar_4_6}
C {lab_pin.sym} 1340 410 0 0 {name=l65 lab=load_4}
C {lab_pin.sym} 1460 410 0 1 {name=l66 lab=far_4}
C {lab_pin.sym} 1400 350 0 1 {name=l67 lab=vdd}
C {gnd.sym} 1400 470 0 0 {name=l67g lab=0}
C {cells/fo4_inverter.sym} 1400 570 0 0 {name=xfar_4_7}
C {lab_pin.sym} 1340 570 0 0 {name=l68 lab=load_4}
C {lab_pin.sym} 1460 570 0 1 {name=l69 lab=far_4}
C {lab_pin.sym} 1400 510 0 1 {name=l70 lab=vdd}
C {gnd.sym} 1400 630 0 0 {name=l70g lab=0}
C {cells/fo4_inverter.sym} 1400 730 0 0 {name=xfar_4_8}
C {lab_pin.sym} 1340 730 0 0 {name=l71 lab=load_4}
C {lab_pin.sym} 1460 730 0 1 {name=l72 lab=far_4}
C {lab_pin.sym} 1400 670 0 1 {name=l73 lab=vdd}
C {gnd.sym} 1400 790 0 0 {name=l73g lab=0}
C {cells/fo4_inverter.sym} 1600 250 0 0 {name=xfar_4_9}
C {lab_pin.sym} 1540 250 0 0 {name=l74 lab=load_4}
C {lab_pin.sym} 1660 250 0 1 {name=l75 lab=far_4}
C {lab_pin.sym} 1600 190 0 1 {name=l76 lab=vdd}
C {gnd.sym} 1600 310 0 0 {name=l76g lab=0}
C {cells/fo4_inverter.sym} 1600 410 0 0 {name=xfar_4_10}
C {lab_pin.sym} 1540 410 0 0 {name=l77 lab=load_4}
C {lab_pin.sym} 1660 410 0 1 {name=l78 lab=far_4}
C {lab_pin.sym} 1600 350 0 1 {name=l79 lab=vdd}
C {gnd.sym} 1600 470 0 0 {name=l79g lab=0}
C {cells/fo4_inverter.sym} 1600 570 0 0 {name=xfar_4_11}
C {lab_pin.sym} 1540 570 0 0 {name=l80 lab=load_4}
C {lab_pin.sym} 1660 570 0 1 {name=l81 lab=far_4}
C {lab_pin.sym} 1600 510 0 1 {name=l82 lab=vdd}
C {gnd.sym} 1600 630 0 0 {name=l82g lab=0}
C {cells/fo4_inverter.sym} 1600 730 0 0 {name=xfar_4_12}
C {lab_pin.sym} 1540 730 0 0 {name=l83 lab=load_4}
C {lab_pin.sym} 1660 730 0 1 {name=l84 lab=far_4}
C {lab_pin.sym} 1600 670 0 1 {name=l85 lab=vdd}
C {gnd.sym} 1600 790 0 0 {name=l85g lab=0}
C {cells/fo4_inverter.sym} 1800 250 0 0 {name=xfar_4_13}
C {lab_pin.sym} 1740 250 0 0 {name=l86 lab=load_4}
C {lab_pin.sym} 1860 250 0 1 {name=l87 lab=far_4}
C {lab_pin.sym} 1800 190 0 1 {name=l88 lab=vdd}
C {gnd.sym} 1800 310 0 0 {name=l88g lab=0}
C {cells/fo4_inverter.sym} 1800 410 0 0 {name=xfar_4_14}
C {lab_pin.sym} 1740 410 0 0 {name=l89 lab=load_4}
C {lab_pin.sym} 1860 410 0 1 {name=l90 lab=far_4}
C {lab_pin.sym} 1800 350 0 1 {name=l91 lab=vdd}
C {gnd.sym} 1800 470 0 0 {name=l91g lab=0}
C {cells/fo4_inverter.sym} 1800 570 0 0 {name=xfar_4_15}
C {lab_pin.sym} 1740 570 0 0 {name=l92 lab=load_4}
C {lab_pin.sym} 1860 570 0 1 {name=l93 lab=far_4}
C {lab_pin.sym} 1800 510 0 1 {name=l94 lab=vdd}
C {gnd.sym} 1800 630 0 0 {name=l94g lab=0}
C {cells/fo4_inverter.sym} 1800 730 0 0 {name=xfar_4_16}
C {lab_pin.sym} 1740 730 0 0 {name=l95 lab=load_4}
C {lab_pin.sym} 1860 730 0 1 {name=l96 lab=far_4}
C {lab_pin.sym} 1800 670 0 1 {name=l97 lab=vdd}
C {gnd.sym} 1800 790 0 0 {name=l97g lab=0}
C {code_shown.sym} 0 1000 0 0 {name=commands only_toplevel=true value="
* delays at VDD/2, each the mean of the rising and the falling output
.tran 1p 2.4n
.control
run
let half = v(vdd)[0] / 2
meas tran fall_1 trig v(driven_1) val=$&half rise=1 targ v(output_1) val=$&half fall=1
meas tran rise_1 trig v(driven_1) val=$&half fall=1 targ v(output_1) val=$&half rise=1
meas tran fall_4 trig v(input_4) val=$&half rise=1 targ v(output_4) val=$&half fall=1
meas tran rise_4 trig v(input_4) val=$&half fall=1 targ v(output_4) val=$&half rise=1
meas tran charge integ i(vprobe) from=200p to=1.2n
let fo1_ps = 0.5e12 * (fall_1 + rise_1)
let fo4_ps = 0.5e12 * (fall_4 + rise_4)
let fo4_rise_ps = 1e12 * rise_4
let fo4_fall_ps = 1e12 * fall_4
let tau_ps = (fo4_ps - fo1_ps) / 3
let p_inv = fo1_ps / tau_ps - 1
let input_ff = 1e15 * charge / v(vdd)[0]
print fo1_ps fo4_ps fo4_rise_ps fo4_fall_ps tau_ps p_inv input_ff
.endc
"}
