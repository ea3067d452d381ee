v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sense_amp.sym : StrongARM latch sense amp, gate inputs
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
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 4 -60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=BL dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=BLB dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=SAE dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=OUT dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=OUTB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 20 0 0 0.2 0.2 {hcenter=true}
T {BL} -55 -47.5 0 0 0.15 0.15 {}
T {BLB} -55 -7.5 0 0 0.15 0.15 {}
T {SAE} -55 32.5 0 0 0.15 0.15 {}
T {OUT} 55 -47.5 0 1 0.15 0.15 {}
T {OUTB} 55 -7.5 0 1 0.15 0.15 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
