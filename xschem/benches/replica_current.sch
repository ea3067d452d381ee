v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* replica_current.sch : read current of the replica and the bitcell
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {wordlines and bitlines at VDD, the bitcell holding Q = 0} 200 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vrbl value="\{vdd\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=rbl}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {vsource.sym} 500 0 0 0 {name=Vbl value="\{vdd\}"}
C {lab_pin.sym} 500 -30 0 1 {name=l5 lab=bl}
C {gnd.sym} 500 30 0 0 {name=l6 lab=0}
C {cells/bitcell_replica.sym} 300 0 0 0 {name=xreplica}
C {lab_pin.sym} 220 -20 0 0 {name=l7 lab=rbl}
C {lab_pin.sym} 380 -20 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 300 -80 0 1 {name=l10 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l11 lab=0}
C {cells/bitcell.sym} 700 0 0 0 {name=xcell}
C {lab_pin.sym} 620 -20 0 0 {name=l12 lab=bl}
C {lab_pin.sym} 780 -20 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 620 20 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 700 -80 0 1 {name=l15 lab=vdd}
C {gnd.sym} 700 80 0 0 {name=l16 lab=0}
C {code_shown.sym} 0 160 0 0 {name=commands only_toplevel=true value="
* the bitcell holds a zero on the BL side
.nodeset v(xcell.q)=0 v(xcell.qb)=\{vdd\}
.control
op
let supply = v(vdd)
let replica_ua = -1e6 * i(vrbl)
let cell_ua = -1e6 * i(vbl)
let tracking_pct = 100 * (replica_ua / cell_ua - 1)
if v(xcell.qb) > 0.8 * supply
  if v(xcell.q) < 0.5 * supply
    if v(xreplica.q) < 0.5 * supply
      print replica_ua cell_ua tracking_pct
    end
  end
end
.endc
"}
