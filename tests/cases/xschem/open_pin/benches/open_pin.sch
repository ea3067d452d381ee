v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* open_pin.sch : bench whose bitcell wordline pin is left open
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
C {cells/bitcell.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 -20 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 380 -20 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 300 -80 0 1 {name=l5 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l6 lab=0}
