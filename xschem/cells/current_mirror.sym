v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* current_mirror.sym : NMOS mirror, reference diode-connected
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
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IREF dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=IOUT dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 10 0 0 0.2 0.2 {hcenter=true}
T {IREF} -55 -27.5 0 0 0.15 0.15 {}
T {IOUT} 55 -27.5 0 1 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
