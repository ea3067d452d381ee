v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* nfet_fingers.sym : n-channel MOS of several fingers, sized from the kit file
* ----------------------------------------------------------------------------
}
G {}
K {type=nmos
format="tcleval(X@name @pinlist [kit_model nfet] L=[kit_size @cell @length ] W=[kit_size @cell @width ] nf=1 m=[kit_size @cell @fingers ] mult=[kit_size @cell @fingers ] )"
lvs_format="tcleval(X@name @pinlist [kit_model nfet] L=[kit_size @cell @length ] W=[kit_size @cell @width ] nf=1 m=[kit_size @cell @fingers ] mult=[kit_size @cell @fingers ] )"
template="name=M1 cell=matched_pair width=finger_width length=length fingers=fingers"
}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 10 -5 5 0 {}
L 4 10 5 5 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 25 -27.5 0 0 0.2 0.2 {}
T {@cell @fingers} 25 5 0 0 0.15 0.15 {}
T {D} 12.5 -40 0 0 0.15 0.15 {}
T {S} 12.5 27.5 0 0 0.15 0.15 {}
