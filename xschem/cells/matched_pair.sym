v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* matched_pair.sym : two NMOS devices with a common source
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
L 4 60 20 80 20 {}
L 4 0 60 0 80 {}
L 4 -40 60 -40 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=DA dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=DB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=GA dir=in}
B 5 77.5 17.5 82.5 22.5 {name=GB dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=S dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -50 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -30 0 0 0.2 0.2 {hcenter=true}
T {DA} -55 -27.5 0 0 0.15 0.15 {}
T {GA} -55 12.5 0 0 0.15 0.15 {}
T {DB} 55 -27.5 0 1 0.15 0.15 {}
T {GB} 55 12.5 0 1 0.15 0.15 {}
T {S} -45 45 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
