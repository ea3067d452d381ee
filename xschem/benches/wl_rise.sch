v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wl_rise.sch : wordline rise and fall over one row of demo_array
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {wl_driver into ten cells of one row: a dummy column cell, eight bitcells, a dummy column cell} 0 -500 0 0 0.3 0.3 {}
T {metal2 between cells: 0.125 ohm a square over 5.69 um by 0.26 um, 2.74 ohm} 0 -460 0 0 0.3 0.3 {}
C {vsource.sym} -400 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -400 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} -400 30 0 0 {name=l2 lab=0}
C {vsource.sym} -300 0 0 0 {name=Vwl_en value="pulse(0 \{vdd\} 100p 50p 50p 1n 2n)"}
C {lab_pin.sym} -300 -30 0 1 {name=l3 lab=wl_en}
C {gnd.sym} -300 30 0 0 {name=l4 lab=0}
C {cells/wl_driver.sym} -120 0 0 0 {name=xdriver}
C {lab_pin.sym} -200 -20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -200 20 0 0 {name=l6 lab=wl_en}
C {lab_pin.sym} -40 0 0 1 {name=l7 lab=wl0}
C {lab_pin.sym} -120 -60 0 1 {name=l8 lab=vdd}
C {gnd.sym} -120 60 0 0 {name=l9 lab=0}
C {res.sym} 150 -200 0 0 {name=Rwire1 value=2.74}
C {lab_pin.sym} 150 -230 0 1 {name=l10 lab=wl0}
C {lab_pin.sym} 150 -170 0 1 {name=l11 lab=wl1}
C {cells/dummy_column_cell.sym} 250 0 0 0 {name=xleft}
C {lab_pin.sym} 170 20 0 0 {name=l12 lab=wl1}
C {lab_pin.sym} 250 -80 0 1 {name=l13 lab=vdd}
C {gnd.sym} 250 80 0 0 {name=l14 lab=0}
C {res.sym} 400 -200 0 0 {name=Rwire2 value=2.74}
C {lab_pin.sym} 400 -230 0 1 {name=l15 lab=wl1}
C {lab_pin.sym} 400 -170 0 1 {name=l16 lab=wl2}
C {cells/bitcell.sym} 500 0 0 0 {name=xcell1}
C {lab_pin.sym} 420 -20 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 -20 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 420 20 0 0 {name=l19 lab=wl2}
C {lab_pin.sym} 500 -80 0 1 {name=l20 lab=vdd}
C {gnd.sym} 500 80 0 0 {name=l21 lab=0}
C {res.sym} 650 -200 0 0 {name=Rwire3 value=2.74}
C {lab_pin.sym} 650 -230 0 1 {name=l22 lab=wl2}
C {lab_pin.sym} 650 -170 0 1 {name=l23 lab=wl3}
C {cells/bitcell.sym} 750 0 0 0 {name=xcell2}
C {lab_pin.sym} 670 -20 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 830 -20 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 670 20 0 0 {name=l26 lab=wl3}
C {lab_pin.sym} 750 -80 0 1 {name=l27 lab=vdd}
C {gnd.sym} 750 80 0 0 {name=l28 lab=0}
C {res.sym} 900 -200 0 0 {name=Rwire4 value=2.74}
C {lab_pin.sym} 900 -230 0 1 {name=l29 lab=wl3}
C {lab_pin.sym} 900 -170 0 1 {name=l30 lab=wl4}
C {cells/bitcell.sym} 1000 0 0 0 {name=xcell3}
C {lab_pin.sym} 920 -20 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1080 -20 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 920 20 0 0 {name=l33 lab=wl4}
C {lab_pin.sym} 1000 -80 0 1 {name=l34 lab=vdd}
C {gnd.sym} 1000 80 0 0 {name=l35 lab=0}
C {res.sym} 1150 -200 0 0 {name=Rwire5 value=2.74}
C {lab_pin.sym} 1150 -230 0 1 {name=l36 lab=wl4}
C {lab_pin.sym} 1150 -170 0 1 {name=l37 lab=wl5}
C {cells/bitcell.sym} 1250 0 0 0 {name=xcell4}
C {lab_pin.sym} 1170 -20 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 1330 -20 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 1170 20 0 0 {name=l40 lab=wl5}
C {lab_pin.sym} 1250 -80 0 1 {name=l41 lab=vdd}
C {gnd.sym} 1250 80 0 0 {name=l42 lab=0}
C {res.sym} 1400 -200 0 0 {name=Rwire6 value=2.74}
C {lab_pin.sym} 1400 -230 0 1 {name=l43 lab=wl5}
C {lab_pin.sym} 1400 -170 0 1 {name=l44 lab=wl6}
C {cells/bitcell.sym} 1500 0 0 0 {name=xcell5}
C {lab_pin.sym} 1420 -20 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1580 -20 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 1420 20 0 0 {name=l47 lab=wl6}
C {lab_pin.sym} 1500 -80 0 1 {name=l48 lab=vdd}
C {gnd.sym} 1500 80 0 0 {name=l49 lab=0}
C {res.sym} 1650 -200 0 0 {name=Rwire7 value=2.74}
C {lab_pin.sym} 1650 -230 0 1 {name=l50 lab=wl6}
C {lab_pin.sym} 1650 -170 0 1 {name=l51 lab=wl7}
C {cells/bitcell.sym} 1750 0 0 0 {name=xcell6}
C {lab_pin.sym} 1670 -20 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1830 -20 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1670 20 0 0 {name=l54 lab=wl7}
C {lab_pin.sym} 1750 -80 0 1 {name=l55 lab=vdd}
C {gnd.sym} 1750 80 0 0 {name=l56 lab=0}
C {res.sym} 1900 -200 0 0 {name=Rwire8 value=2.74}
C {lab_pin.sym} 1900 -230 0 1 {name=l57 lab=wl7}
C {lab_pin.sym} 1900 -170 0 1 {name=l58 lab=wl8}
C {cells/bitcell.sym} 2000 0 0 0 {name=xcell7}
C {lab_pin.sym} 1920 -20 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 2080 -20 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 1920 20 0 0 {name=l61 lab=wl8}
C {lab_pin.sym} 2000 -80 0 1 {name=l62 lab=vdd}
C {gnd.sym} 2000 80 0 0 {name=l63 lab=0}
C {res.sym} 2150 -200 0 0 {name=Rwire9 value=2.74}
C {lab_pin.sym} 2150 -230 0 1 {name=l64 lab=wl8}
C {lab_pin.sym} 2150 -170 0 1 {name=l65 lab=wl9}
C {cells/bitcell.sym} 2250 0 0 0 {name=xcell8}
C {lab_pin.sym} 2170 -20 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 2330 -20 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2170 20 0 0 {name=l68 lab=wl9}
C {lab_pin.sym} 2250 -80 0 1 {name=l69 lab=vdd}
C {gnd.sym} 2250 80 0 0 {name=l70 lab=0}
C {res.sym} 2400 -200 0 0 {name=Rwire10 value=2.74}
C {lab_pin.sym} 2400 -230 0 1 {name=l71 lab=wl9}
C {lab_pin.sym} 2400 -170 0 1 {name=l72 lab=wl10}
C {cells/dummy_column_cell.sym} 2500 0 0 0 {name=xright}
C {lab_pin.sym} 2420 20 0 0 {name=l73 lab=wl10}
C {lab_pin.sym} 2500 -80 0 1 {name=l74 lab=vdd}
C {gnd.sym} 2500 80 0 0 {name=l75 lab=0}
C {code_shown.sym} 0 200 0 0 {name=commands only_toplevel=true value="* every cell holds a zero on its BL side
.ic v(xleft.q)=0 v(xleft.qb)=\{vdd\} v(xcell1.q)=0 v(xcell1.qb)=\{vdd\} v(xcell2.q)=0 v(xcell2.qb)=\{vdd\} v(xcell3.q)=0 v(xcell3.qb)=\{vdd\} v(xcell4.q)=0 v(xcell4.qb)=\{vdd\} v(xcell5.q)=0 v(xcell5.qb)=\{vdd\} v(xcell6.q)=0 v(xcell6.qb)=\{vdd\} v(xcell7.q)=0 v(xcell7.qb)=\{vdd\} v(xcell8.q)=0 v(xcell8.qb)=\{vdd\} v(xright.q)=0 v(xright.qb)=\{vdd\}
.tran 2p 1.8n
.control
run
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
let held = 1
let held = held * (v(xleft.q)[0] lt low) * (v(xleft.qb)[0] gt high)
let held = held * (v(xcell1.q)[0] lt low) * (v(xcell1.qb)[0] gt high)
let held = held * (v(xcell2.q)[0] lt low) * (v(xcell2.qb)[0] gt high)
let held = held * (v(xcell3.q)[0] lt low) * (v(xcell3.qb)[0] gt high)
let held = held * (v(xcell4.q)[0] lt low) * (v(xcell4.qb)[0] gt high)
let held = held * (v(xcell5.q)[0] lt low) * (v(xcell5.qb)[0] gt high)
let held = held * (v(xcell6.q)[0] lt low) * (v(xcell6.qb)[0] gt high)
let held = held * (v(xcell7.q)[0] lt low) * (v(xcell7.qb)[0] gt high)
let held = held * (v(xcell8.q)[0] lt low) * (v(xcell8.qb)[0] gt high)
let held = held * (v(xright.q)[0] lt low) * (v(xright.qb)[0] gt high)
let t_enable_rise = -1
let t_enable_fall = -1
let t_far_rise = -1
let t_far_half = -1
let t_far_fall = -1
meas tran t_enable_rise when v(wl_en)=$&half rise=1
meas tran t_enable_fall when v(wl_en)=$&half fall=1
meas tran t_far_rise when v(wl10)=$&high rise=1
meas tran t_far_half when v(wl10)=$&half rise=1
meas tran t_far_fall when v(wl10)=$&low fall=1
if (held gt 0.5) and (t_enable_rise gt 0) and (t_far_rise gt t_enable_rise)
  let rise_ps = 1e12 * (t_far_rise - t_enable_rise)
  print rise_ps
end
if (held gt 0.5) and (t_enable_rise gt 0) and (t_far_half gt t_enable_rise)
  let rise_half_ps = 1e12 * (t_far_half - t_enable_rise)
  print rise_half_ps
end
if (held gt 0.5) and (t_enable_fall gt 0) and (t_far_fall gt t_enable_fall)
  let wl_fall_ps = 1e12 * (t_far_fall - t_enable_fall)
  print wl_fall_ps
end
.endc
"}
