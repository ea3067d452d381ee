v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* guard_ring.sym : lone substrate tap ring, no device
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {VSS} 5 25 0 0 0.15 0.15 {}
