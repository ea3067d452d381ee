v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_path.sch : write of a zero through the driver and the mux, 16-cell column
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bitlines precharged, the written cell holding a one, we and the wordline rise together} 0 -400 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vwl value="pwl(0 0 200p 0 250p \{vdd\})"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=wl}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vwe value="pwl(0 0 200p 0 250p \{vdd\})"}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=we}
C {gnd.sym} 200 30 0 0 {name=l6 lab=0}
C {cells/precharge.sym} 500 0 0 0 {name=xprecharge}
C {lab_pin.sym} 420 -20 0 0 {name=l7 lab=bl}
C {lab_pin.sym} 580 -20 0 1 {name=l8 lab=blb}
C {lab_pin.sym} 420 20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 500 -80 0 1 {name=l10 lab=vdd}
C {cells/column_mux.sym} 800 0 0 0 {name=xmux}
C {lab_pin.sym} 720 -40 0 0 {name=l11 lab=bl}
C {lab_pin.sym} 880 -40 0 1 {name=l12 lab=blb}
C {lab_pin.sym} 720 0 0 0 {name=l13 lab=sbl}
C {lab_pin.sym} 880 0 0 1 {name=l14 lab=sblb}
C {lab_pin.sym} 720 40 0 0 {name=l15 lab=vdd}
C {gnd.sym} 880 40 0 0 {name=l16 lab=0}
C {lab_pin.sym} 800 -100 0 1 {name=l17 lab=vdd}
C {gnd.sym} 800 100 0 0 {name=l18 lab=0}
C {cells/write_driver.sym} 800 400 0 0 {name=xdriver}
C {lab_pin.sym} 720 380 0 0 {name=l19 lab=sbl}
C {lab_pin.sym} 880 380 0 1 {name=l20 lab=sblb}
C {gnd.sym} 720 420 0 0 {name=l21 lab=0}
C {lab_pin.sym} 880 420 0 1 {name=l22 lab=we}
C {lab_pin.sym} 800 320 0 1 {name=l23 lab=vdd}
C {gnd.sym} 800 480 0 0 {name=l24 lab=0}
C {cells/bitcell.sym} 1200 -600 0 0 {name=xcell0}
C {lab_pin.sym} 1120 -620 0 0 {name=l25 lab=bl}
C {lab_pin.sym} 1280 -620 0 1 {name=l26 lab=blb}
C {gnd.sym} 1120 -580 0 0 {name=l27 lab=0}
C {lab_pin.sym} 1200 -680 0 1 {name=l28 lab=vdd}
C {gnd.sym} 1200 -520 0 0 {name=l29 lab=0}
C {cells/bitcell.sym} 1200 -360 0 0 {name=xcell1}
C {lab_pin.sym} 1120 -380 0 0 {name=l30 lab=bl}
C {lab_pin.sym} 1280 -380 0 1 {name=l31 lab=blb}
C {gnd.sym} 1120 -340 0 0 {name=l32 lab=0}
C {lab_pin.sym} 1200 -440 0 1 {name=l33 lab=vdd}
C {gnd.sym} 1200 -280 0 0 {name=l34 lab=0}
C {cells/bitcell.sym} 1200 -120 0 0 {name=xcell2}
C {lab_pin.sym} 1120 -140 0 0 {name=l35 lab=bl}
C {lab_pin.sym} 1280 -140 0 1 {name=l36 lab=blb}
C {gnd.sym} 1120 -100 0 0 {name=l37 lab=0}
C {lab_pin.sym} 1200 -200 0 1 {name=l38 lab=vdd}
C {gnd.sym} 1200 -40 0 0 {name=l39 lab=0}
C {cells/bitcell.sym} 1200 120 0 0 {name=xcell3}
C {lab_pin.sym} 1120 100 0 0 {name=l40 lab=bl}
C {lab_pin.sym} 1280 100 0 1 {name=l41 lab=blb}
C {gnd.sym} 1120 140 0 0 {name=l42 lab=0}
C {lab_pin.sym} 1200 40 0 1 {name=l43 lab=vdd}
C {gnd.sym} 1200 200 0 0 {name=l44 lab=0}
C {cells/bitcell.sym} 1200 360 0 0 {name=xcell4}
C {lab_pin.sym} 1120 340 0 0 {name=l45 lab=bl}
C {lab_pin.sym} 1280 340 0 1 {name=l46 lab=blb}
C {gnd.sym} 1120 380 0 0 {name=l47 lab=0}
C {lab_pin.sym} 1200 280 0 1 {name=l48 lab=vdd}
C {gnd.sym} 1200 440 0 0 {name=l49 lab=0}
C {cells/bitcell.sym} 1200 600 0 0 {name=xcell5}
C {lab_pin.sym} 1120 580 0 0 {name=l50 lab=bl}
C {lab_pin.sym} 1280 580 0 1 {name=l51 lab=blb}
C {gnd.sym} 1120 620 0 0 {name=l52 lab=0}
C {lab_pin.sym} 1200 520 0 1 {name=l53 lab=vdd}
C {gnd.sym} 1200 680 0 0 {name=l54 lab=0}
C {cells/bitcell.sym} 1200 840 0 0 {name=xcell6}
C {lab_pin.sym} 1120 820 0 0 {name=l55 lab=bl}
C {lab_pin.sym} 1280 820 0 1 {name=l56 lab=blb}
C {gnd.sym} 1120 860 0 0 {name=l57 lab=0}
C {lab_pin.sym} 1200 760 0 1 {name=l58 lab=vdd}
C {gnd.sym} 1200 920 0 0 {name=l59 lab=0}
C {cells/bitcell.sym} 1200 1080 0 0 {name=xcell7}
C {lab_pin.sym} 1120 1060 0 0 {name=l60 lab=bl}
C {lab_pin.sym} 1280 1060 0 1 {name=l61 lab=blb}
C {gnd.sym} 1120 1100 0 0 {name=l62 lab=0}
C {lab_pin.sym} 1200 1000 0 1 {name=l63 lab=vdd}
C {gnd.sym} 1200 1160 0 0 {name=l64 lab=0}
C {cells/bitcell.sym} 1200 1320 0 0 {name=xcell8}
C {lab_pin.sym} 1120 1300 0 0 {name=l65 lab=bl}
C {lab_pin.sym} 1280 1300 0 1 {name=l66 lab=blb}
C {gnd.sym} 1120 1340 0 0 {name=l67 lab=0}
C {lab_pin.sym} 1200 1240 0 1 {name=l68 lab=vdd}
C {gnd.sym} 1200 1400 0 0 {name=l69 lab=0}
C {cells/bitcell.sym} 1200 1560 0 0 {name=xcell9}
C {lab_pin.sym} 1120 1540 0 0 {name=l70 lab=bl}
C {lab_pin.sym} 1280 1540 0 1 {name=l71 lab=blb}
C {gnd.sym} 1120 1580 0 0 {name=l72 lab=0}
C {lab_pin.sym} 1200 1480 0 1 {name=l73 lab=vdd}
C {gnd.sym} 1200 1640 0 0 {name=l74 lab=0}
C {cells/bitcell.sym} 1200 1800 0 0 {name=xcell10}
C {lab_pin.sym} 1120 1780 0 0 {name=l75 lab=bl}
C {lab_pin.sym} 1280 1780 0 1 {name=l76 lab=blb}
C {gnd.sym} 1120 1820 0 0 {name=l77 lab=0}
C {lab_pin.sym} 1200 1720 0 1 {name=l78 lab=vdd}
C {gnd.sym} 1200 1880 0 0 {name=l79 lab=0}
C {cells/bitcell.sym} 1200 2040 0 0 {name=xcell11}
C {lab_pin.sym} 1120 2020 0 0 {name=l80 lab=bl}
C {lab_pin.sym} 1280 2020 0 1 {name=l81 lab=blb}
C {gnd.sym} 1120 2060 0 0 {name=l82 lab=0}
C {lab_pin.sym} 1200 1960 0 1 {name=l83 lab=vdd}
C {gnd.sym} 1200 2120 0 0 {name=l84 lab=0}
C {cells/bitcell.sym} 1200 2280 0 0 {name=xcell12}
C {lab_pin.sym} 1120 2260 0 0 {name=l85 lab=bl}
C {lab_pin.sym} 1280 2260 0 1 {name=l86 lab=blb}
C {gnd.sym} 1120 2300 0 0 {name=l87 lab=0}
C {lab_pin.sym} 1200 2200 0 1 {name=l88 lab=vdd}
C {gnd.sym} 1200 2360 0 0 {name=l89 lab=0}
C {cells/bitcell.sym} 1200 2520 0 0 {name=xcell13}
C {lab_pin.sym} 1120 2500 0 0 {name=l90 lab=bl}
C {lab_pin.sym} 1280 2500 0 1 {name=l91 lab=blb}
C {gnd.sym} 1120 2540 0 0 {name=l92 lab=0}
C {lab_pin.sym} 1200 2440 0 1 {name=l93 lab=vdd}
C {gnd.sym} 1200 2600 0 0 {name=l94 lab=0}
C {cells/bitcell.sym} 1200 2760 0 0 {name=xcell14}
C {lab_pin.sym} 1120 2740 0 0 {name=l95 lab=bl}
C {lab_pin.sym} 1280 2740 0 1 {name=l96 lab=blb}
C {gnd.sym} 1120 2780 0 0 {name=l97 lab=0}
C {lab_pin.sym} 1200 2680 0 1 {name=l98 lab=vdd}
C {gnd.sym} 1200 2840 0 0 {name=l99 lab=0}
C {cells/bitcell.sym} 1200 3000 0 0 {name=xcell15}
C {lab_pin.sym} 1120 2980 0 0 {name=l100 lab=bl}
C {lab_pin.sym} 1280 2980 0 1 {name=l101 lab=blb}
C {lab_pin.sym} 1120 3020 0 0 {name=l102 lab=wl}
C {lab_pin.sym} 1200 2920 0 1 {name=l103 lab=vdd}
C {gnd.sym} 1200 3080 0 0 {name=l104 lab=0}
C {code_shown.sym} 0 400 0 0 {name=commands only_toplevel=true value="
.ic v(bl)=\{vdd\} v(blb)=\{vdd\} v(sbl)=\{vdd\} v(sblb)=\{vdd\}
.ic v(xcell0.q)=\{vdd\} v(xcell0.qb)=0 v(xcell1.q)=\{vdd\} v(xcell1.qb)=0 v(xcell2.q)=\{vdd\} v(xcell2.qb)=0 v(xcell3.q)=\{vdd\} v(xcell3.qb)=0 v(xcell4.q)=\{vdd\} v(xcell4.qb)=0 v(xcell5.q)=\{vdd\} v(xcell5.qb)=0 v(xcell6.q)=\{vdd\} v(xcell6.qb)=0 v(xcell7.q)=\{vdd\} v(xcell7.qb)=0 v(xcell8.q)=\{vdd\} v(xcell8.qb)=0 v(xcell9.q)=\{vdd\} v(xcell9.qb)=0 v(xcell10.q)=\{vdd\} v(xcell10.qb)=0 v(xcell11.q)=\{vdd\} v(xcell11.qb)=0 v(xcell12.q)=\{vdd\} v(xcell12.qb)=0 v(xcell13.q)=\{vdd\} v(xcell13.qb)=0 v(xcell14.q)=\{vdd\} v(xcell14.qb)=0 v(xcell15.q)=\{vdd\} v(xcell15.qb)=0
.csparam supply = \{vdd\}
.control
tran 5p 1.5n
let half = 0.5 * supply
let high = 0.8 * supply
let low = 0.2 * supply
let held = (v(bl)[0] gt high) * (v(blb)[0] gt high)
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
let t_wl = -1
let t_flip = -1
meas tran t_wl when v(wl)=$&half rise=1
meas tran t_flip when v(xcell15.q)=v(xcell15.qb)
if (held gt 0.5) and (t_wl gt 0) and (t_flip gt 0)
  let write_ps = 1e12 * (t_flip - t_wl)
  print write_ps
end
.endc
"}
