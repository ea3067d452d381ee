v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pair_offset.sch : gate offset of the matched pair at equal currents
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {each device diode-connected, 10 uA each} 200 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {isource.sym} 500 -100 0 0 {name=Ia value=10u}
C {lab_pin.sym} 500 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 500 -70 0 1 {name=l4 lab=ga}
C {isource.sym} 600 -100 0 0 {name=Ib value=10u}
C {lab_pin.sym} 600 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 600 -70 0 1 {name=l6 lab=gb}
C {cells/matched_pair.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 380 -20 0 1 {name=l7 lab=ga}
C {lab_pin.sym} 380 20 0 1 {name=l8 lab=gb}
C {lab_pin.sym} 220 -20 0 0 {name=l9 lab=ga}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=gb}
C {gnd.sym} 300 -80 2 0 {name=l11 lab=0}
C {gnd.sym} 300 80 0 0 {name=l12 lab=0}
C {code_shown.sym} 0 160 0 0 {name=commands only_toplevel=true value="
.control
op
let offset_mv = 1000 * (v(ga) - v(gb))
print offset_mv
.endc
"}
