v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* snm.sch : read and hold butterfly of the bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {read A and hold A force Q; read B and hold B force QB} 220 -160 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l29 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l30 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vsw value=0}
C {lab_pin.sym} 100 -30 0 1 {name=l31 lab=sw}
C {gnd.sym} 100 30 0 0 {name=l32 lab=0}
C {cells/bitcell.sym} 300 0 0 0 {name=xread_a}
C {lab_pin.sym} 220 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 380 -20 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 300 -80 0 1 {name=l4 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l5 lab=0}
C {vsource.sym} 300 200 0 0 {name=vforce_read_a value=0}
C {lab_pin.sym} 300 170 0 1 {name=l6 lab=xread_a.q}
C {lab_pin.sym} 300 230 0 1 {name=l7 lab=sw}
C {cells/bitcell.sym} 600 0 0 0 {name=xread_b}
C {lab_pin.sym} 520 -20 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 680 -20 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 520 20 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 600 -80 0 1 {name=l11 lab=vdd}
C {gnd.sym} 600 80 0 0 {name=l12 lab=0}
C {vsource.sym} 600 200 0 0 {name=vforce_read_b value=0}
C {lab_pin.sym} 600 170 0 1 {name=l13 lab=xread_b.qb}
C {lab_pin.sym} 600 230 0 1 {name=l14 lab=sw}
C {cells/bitcell.sym} 900 0 0 0 {name=xhold_a}
C {lab_pin.sym} 820 -20 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 980 -20 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 820 20 0 0 {name=l17 lab=0}
C {lab_pin.sym} 900 -80 0 1 {name=l18 lab=vdd}
C {gnd.sym} 900 80 0 0 {name=l19 lab=0}
C {vsource.sym} 900 200 0 0 {name=vforce_hold_a value=0}
C {lab_pin.sym} 900 170 0 1 {name=l20 lab=xhold_a.q}
C {lab_pin.sym} 900 230 0 1 {name=l21 lab=sw}
C {cells/bitcell.sym} 1200 0 0 0 {name=xhold_b}
C {lab_pin.sym} 1120 -20 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 -20 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1120 20 0 0 {name=l24 lab=0}
C {lab_pin.sym} 1200 -80 0 1 {name=l25 lab=vdd}
C {gnd.sym} 1200 80 0 0 {name=l26 lab=0}
C {vsource.sym} 1200 200 0 0 {name=vforce_hold_b value=0}
C {lab_pin.sym} 1200 170 0 1 {name=l27 lab=xhold_b.qb}
C {lab_pin.sym} 1200 230 0 1 {name=l28 lab=sw}
C {code_shown.sym} 0 320 0 0 {name=commands only_toplevel=true value="
* start each unforced node high, away from the metastable point
.nodeset v(xread_a.qb)=\{vdd\} v(xread_b.q)=\{vdd\} v(xhold_a.qb)=\{vdd\} v(xhold_b.q)=\{vdd\}
.dc vsw 0 \{vdd\} \{vdd/360\}
.control
set wr_singlescale
set wr_vecnames
run
wrdata snm.txt v(xread_a.qb) v(xread_b.q) v(xhold_a.qb) v(xhold_b.q)
.endc
"}
