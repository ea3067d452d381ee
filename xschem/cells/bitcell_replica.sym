v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* bitcell_replica.sym : bitcell holding a zero on RBL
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
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RBL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {RBL} -55 -27.5 0 0 0.15 0.15 {}
T {RWL} -55 12.5 0 0 0.15 0.15 {}
T {BLB} 55 -27.5 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
