v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* fo4_inverter.sym : unit inverter of the fan-out bench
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
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -40 -40 40 40 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 0 -10 0 0 0.15 0.15 {hcenter=true}
T {A} -35 -7.5 0 0 0.15 0.15 {}
T {Y} 35 -7.5 0 1 0.15 0.15 {}
T {VDD} 5 -35 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
