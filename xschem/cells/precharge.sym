v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* precharge.sym : bitline precharge and equaliser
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
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -80 0 -60 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=PRE_B dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {BL} -55 -27.5 0 0 0.15 0.15 {}
T {BLB} 55 -27.5 0 1 0.15 0.15 {}
T {PRE_B} -55 12.5 0 0 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
