v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* wl_driver.sym : wordline driver, ROW AND WL_EN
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
L 4 60 0 80 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 4 -60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ROW dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=WL_EN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=WL dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@name} 0 -10 0 0 0.15 0.15 {hcenter=true}
T {ROW} -55 -27.5 0 0 0.15 0.15 {}
T {WL_EN} -55 12.5 0 0 0.15 0.15 {}
T {WL} 55 -7.5 0 1 0.15 0.15 {}
T {VDD} 5 -35 0 0 0.15 0.15 {}
T {VSS} 5 25 0 0 0.15 0.15 {}
