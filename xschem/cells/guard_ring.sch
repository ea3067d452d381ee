v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* guard_ring.sch : lone substrate tap ring, no device
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -80 -160 0 0 {name=p1 lab=VSS}
