v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* missing_symbol.sch : cell placing a symbol that does not exist
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=A}
C {cells/absent.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 120 0 0 0 {name=l1 lab=A}
