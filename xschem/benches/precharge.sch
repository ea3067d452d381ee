v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* precharge.sch : bitline restore after a full swing, 16-cell column
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {BL discharged, BLB at VDD, every cell holding a one, then pre_b falls} 0 -400 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vpre value="pwl(0 \{vdd\} 200p \{vdd\} 250p 0)"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=pre_b}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vcol_b value="\{vdd\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=col_b}
C {gnd.sym} 200 30 0 0 {name=l6 lab=0}
C {cells/precharge.sym} 500 0 0 0 {name=xdut}
C {lab_pin.sym} 420 -20 0 0 {name=l7 lab=bl}
C {lab_pin.sym} 580 -20 0 1 {name=l8 lab=blb}
C {lab_pin.sym} 420 20 0 0 {name=l9 lab=pre_b}
C {lab_pin.sym} 500 -80 0 1 {name=l10 lab=vdd}
C {cells/column_mux.sym} 800 0 0 0 {name=xmux}
C {lab_pin.sym} 720 -40 0 0 {name=l11 lab=bl}
C {lab_pin.sym} 880 -40 0 1 {name=l12 lab=blb}
C {lab_pin.sym} 720 0 0 0 {name=l13 lab=sbl}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=sblb}
C {gnd.sym} 720 40 0 0 {name=l15 lab=0}
C {lab_pin.sym} 880 40 0 1 {name=l16 lab=col_b}
C {lab_pin.sym} 800 -100 0 1 {name=l17 lab=vdd}
C {gnd.sym} 800 100 0 0 {name=l18 lab=0}
C {cells/bitcell.sym} 1200 -600 0 0 {name=xcell0}
C {lab_pin.sym} 1120 -620 0 0 {name=l19 lab=bl}
C {lab_pin.sym} 1280 -620 0 1 {name=l20 lab=blb}
C {gnd.sym} 1120 -580 0 0 {name=l21 lab=0}
C {lab_pin.sym} 1200 -680 0 1 {name=l22 lab=vdd}
C {gnd.sym} 1200 -520 0 0 {name=l23 lab=0}
C {cells/bitcell.sym} 1200 -360 0 0 {name=xcell1}
C {lab_pin.sym} 1120 -380 0 0 {name=l24 lab=bl}
C {lab_pin.sym} 1280 -380 0 1 {name=l25 lab=blb}
C {gnd.sym} 1120 -340 0 0 {name=l26 lab=0}
C {lab_pin.sym} 1200 -440 0 1 {name=l27 lab=vdd}
C {gnd.sym} 1200 -280 0 0 {name=l28 lab=0}
C {cells/bitcell.sym} 1200 -120 0 0 {name=xcell2}
C {lab_pin.sym} 1120 -140 0 0 {name=l29 lab=bl}
C {lab_pin.sym} 1280 -140 0 1 {name=l30 lab=blb}
C {gnd.sym} 1120 -100 0 0 {name=l31 lab=0}
C {lab_pin.sym} 1200 -200 0 1 {name=l32 lab=vdd}
C {gnd.sym} 1200 -40 0 0 {name=l33 lab=0}
C {cells/bitcell.sym} 1200 120 0 0 {name=xcell3}
C {lab_pin.sym} 1120 100 0 0 {name=l34 lab=bl}
C {lab_pin.sym} 1280 100 0 1 {name=l35 lab=blb}
C {gnd.sym} 1120 140 0 0 {name=l36 lab=0}
C {lab_pin.sym} 1200 40 0 1 {name=l37 lab=vdd}
C {gnd.sym} 1200 200 0 0 {name=l38 lab=0}
C {cells/bitcell.sym} 1200 360 0 0 {name=xcell4}
C {lab_pin.sym} 1120 340 0 0 {name=l39 lab=bl}
C {lab_pin.sym} 1280 340 0 1 {name=l40 lab=blb}
C {gnd.sym} 1120 380 0 0 {name=l41 lab=0}
C {lab_pin.sym} 1200 280 0 1 {name=l42 lab=vdd}
C {gnd.sym} 1200 440 0 0 {name=l43 lab=0}
C {cells/bitcell.sym} 1200 600 0 0 {name=xcell5}
C {lab_pin.sym} 1120 580 0 0 {name=l44 lab=bl}
C {lab_pin.sym} 1280 580 0 1 {name=l45 lab=blb}
C {gnd.sym} 1120 620 0 0 {name=l46 lab=0}
C {lab_pin.sym} 1200 520 0 1 {name=l47 lab=vdd}
C {gnd.sym} 1200 680 0 0 {name=l48 lab=0}
C {cells/bitcell.sym} 1200 840 0 0 {name=xcell6}
C {lab_pin.sym} 1120 820 0 0 {name=l49 lab=bl}
C {lab_pin.sym} 1280 820 0 1 {name=l50 lab=blb}
C {gnd.sym} 1120 860 0 0 {name=l51 lab=0}
C {lab_pin.sym} 1200 760 0 1 {name=l52 lab=vdd}
C {gnd.sym} 1200 920 0 0 {name=l53 lab=0}
C {cells/bitcell.sym} 1200 1080 0 0 {name=xcell7}
C {lab_pin.sym} 1120 1060 0 0 {name=l54 lab=bl}
C {lab_pin.sym} 1280 1060 0 1 {name=l55 lab=blb}
C {gnd.sym} 1120 1100 0 0 {name=l56 lab=0}
C {lab_pin.sym} 1200 1000 0 1 {name=l57 lab=vdd}
C {gnd.sym} 1200 1160 0 0 {name=l58 lab=0}
C {cells/bitcell.sym} 1200 1320 0 0 {name=xcell8}
C {lab_pin.sym} 1120 1300 0 0 {name=l59 lab=bl}
C {lab_pin.sym} 1280 1300 0 1 {name=l60 lab=blb}
C {gnd.sym} 1120 1340 0 0 {name=l61 lab=0}
C {lab_pin.sym} 1200 1240 0 1 {name=l62 lab=vdd}
C {gnd.sym} 1200 1400 0 0 {name=l63 lab=0}
C {cells/bitcell.sym} 1200 1560 0 0 {name=xcell9}
C {lab_pin.sym} 1120 1540 0 0 {name=l64 lab=bl}
C {lab_pin.sym} 1280 1540 0 1 {name=l65 lab=blb}
C {gnd.sym} 1120 1580 0 0 {name=l66 lab=0}
C {lab_pin.sym} 1200 1480 0 1 {name=l67 lab=vdd}
C {gnd.sym} 1200 1640 0 0 {name=l68 lab=0}
C {cells/bitcell.sym} 1200 1800 0 0 {name=xcell10}
C {lab_pin.sym} 1120 1780 0 0 {name=l69 lab=bl}
C {lab_pin.sym} 1280 1780 0 1 {name=l70 lab=blb}
C {gnd.sym} 1120 1820 0 0 {name=l71 lab=0}
C {lab_pin.sym} 1200 1720 0 1 {name=l72 lab=vdd}
C {gnd.sym} 1200 1880 0 0 {name=l73 lab=0}
C {cells/bitcell.sym} 1200 2040 0 0 {name=xcell11}
C {lab_pin.sym} 1120 2020 0 0 {name=l74 lab=bl}
C {lab_pin.sym} 1280 2020 0 1 {name=l75 lab=blb}
C {gnd.sym} 1120 2060 0 0 {name=l76 lab=0}
C {lab_pin.sym} 1200 1960 0 1 {name=l77 lab=vdd}
C {gnd.sym} 1200 2120 0 0 {name=l78 lab=0}
C {cells/bitcell.sym} 1200 2280 0 0 {name=xcell12}
C {lab_pin.sym} 1120 2260 0 0 {name=l79 lab=bl}
C {lab_pin.sym} 1280 2260 0 1 {name=l80 lab=blb}
C {gnd.sym} 1120 2300 0 0 {name=l81 lab=0}
C {lab_pin.sym} 1200 2200 0 1 {name=l82 lab=vdd}
C {gnd.sym} 1200 2360 0 0 {name=l83 lab=0}
C {cells/bitcell.sym} 1200 2520 0 0 {name=xcell13}
C {lab_pin.sym} 1120 2500 0 0 {name=l84 lab=bl}
C {lab_pin.sym} 1280 2500 0 1 {name=l85 lab=blb}
C {gnd.sym} 1120 2540 0 0 {name=l86 lab=0}
C {lab_pin.sym} 1200 2440 0 1 {name=l87 lab=vdd}
C {gnd.sym} 1200 2600 0 0 {name=l88 lab=0}
C {cells/bitcell.sym} 1200 2760 0 0 {name=xcell14}
C {lab_pin.sym} 1120 2740 0 0 {name=l89 lab=bl}
C {lab_pin.sym} 1280 2740 0 1 {name=l90 lab=blb}
C {gnd.sym} 1120 2780 0 0 {name=l91 lab=0}
C {lab_pin.sym} 1200 2680 0 1 {name=l92 lab=vdd}
C {gnd.sym} 1200 2840 0 0 {name=l93 lab=0}
C {cells/bitcell.sym} 1200 3000 0 0 {name=xcell15}
C {lab_pin.sym} 1120 2980 0 0 {name=l94 lab=bl}
C {lab_pin.sym} 1280 2980 0 1 {name=l95 lab=blb}
C {gnd.sym} 1120 3020 0 0 {name=l96 lab=0}
C {lab_pin.sym} 1200 2920 0 1 {name=l97 lab=vdd}
C {gnd.sym} 1200 3080 0 0 {name=l98 lab=0}
C {code_shown.sym} 0 400 0 0 {name=commands only_toplevel=true value="
.ic v(bl)=0 v(blb)=\{vdd\} v(sbl)=0 v(sblb)=\{vdd\}
.ic v(xcell0.q)=\{vdd\} v(xcell0.qb)=0 v(xcell1.q)=\{vdd\} v(xcell1.qb)=0 v(xcell2.q)=\{vdd\} v(xcell2.qb)=0 v(xcell3.q)=\{vdd\} v(xcell3.qb)=0 v(xcell4.q)=\{vdd\} v(xcell4.qb)=0 v(xcell5.q)=\{vdd\} v(xcell5.qb)=0 v(xcell6.q)=\{vdd\} v(xcell6.qb)=0 v(xcell7.q)=\{vdd\} v(xcell7.qb)=0 v(xcell8.q)=\{vdd\} v(xcell8.qb)=0 v(xcell9.q)=\{vdd\} v(xcell9.qb)=0 v(xcell10.q)=\{vdd\} v(xcell10.qb)=0 v(xcell11.q)=\{vdd\} v(xcell11.qb)=0 v(xcell12.q)=\{vdd\} v(xcell12.qb)=0 v(xcell13.q)=\{vdd\} v(xcell13.qb)=0 v(xcell14.q)=\{vdd\} v(xcell14.qb)=0 v(xcell15.q)=\{vdd\} v(xcell15.qb)=0
.csparam supply = \{vdd\}
.control
tran 5p 1.5n
let half = 0.5 * supply
let near = 0.95 * supply
let high = 0.8 * supply
let low = 0.2 * supply
let held = (v(bl)[0] lt low) * (v(blb)[0] gt high)
let held = held * (v(xcell0.q)[0] gt high) * (v(xcell0.qb)[0] lt low)
let held = held * (v(xcell1.q)[0] gt high) * (v(xcell1.qb)[0] lt low)
let held = held * (v(xcell2.q)[0] gt high) * (v(xcell2.qb)[0] lt low)
let held = held * (v(xcell3.q)[0] gt high) * (v(xcell3.qb)[0] lt low)
let held = held * (v(xcell4.q)[0] gt high) * (v(xcell4.qb)[0] lt low)
let held = held * (v(xcell5.q)[0] gt high) * (v(xcell5.qb)[0] lt low)
let held = held * (v(xcell6.q)[0] gt high) * (v(xcell6.qb)[0] lt low)
let held = held * (v(xcell7.q)[0] gt high) * (v(xcell7.qb)[0] lt low)
let held = held * (v(xcell8.q)[0] gt high) * (v(xcell8.qb)[0] lt low)
let held = held * (v(xcell9.q)[0] gt high) * (v(xcell9.qb)[0] lt low)
let held = held * (v(xcell10.q)[0] gt high) * (v(xcell10.qb)[0] lt low)
let held = held * (v(xcell11.q)[0] gt high) * (v(xcell11.qb)[0] lt low)
let held = held * (v(xcell12.q)[0] gt high) * (v(xcell12.qb)[0] lt low)
let held = held * (v(xcell13.q)[0] gt high) * (v(xcell13.qb)[0] lt low)
let held = held * (v(xcell14.q)[0] gt high) * (v(xcell14.qb)[0] lt low)
let held = held * (v(xcell15.q)[0] gt high) * (v(xcell15.qb)[0] lt low)
let t_pre = -1
let t_bl = -1
let t_blb = -1
meas tran t_pre when v(pre_b)=$&half fall=1
meas tran t_bl when v(bl)=$&near rise=last
meas tran t_blb when v(blb)=$&near rise=last
let later = t_bl
if t_blb gt t_bl
  let later = t_blb
end
if (held gt 0.5) and (t_pre gt 0) and (t_bl gt 0) and (t_blb gt 0)
  let restore_ps = 1e12 * (later - t_pre)
  print restore_ps
end
.endc
"}
