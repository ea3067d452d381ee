v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* write_margin.sch : bitline sweep that writes a zero into the bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vbl value="\{vdd\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=bl}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {cells/bitcell.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 -20 0 0 {name=l5 lab=bl}
C {lab_pin.sym} 380 -20 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 300 -80 0 1 {name=l8 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l9 lab=0}
C {code_shown.sym} 0 160 0 0 {name=commands only_toplevel=true value="
* the cell holds a one, and BL falls until it flips
.nodeset v(xdut.q)=\{vdd\} v(xdut.qb)=0
.dc vbl \{vdd\} 0 \{-vdd/360\}
.control
set wr_singlescale
set wr_vecnames
run
wrdata write_margin.txt v(xdut.q) v(xdut.qb)
.endc
"}
