* fo4_inverter, made by
*   signoff run signoff/sram_sky130.toml --only drc,lvs,pex
* fo4_inverter, extracted by Magic
.subckt fo4_inverter A Y VDD VSS
X0 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.27825 pd=2.63 as=0.27825 ps=2.63 w=1.05 l=0.15
X1 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
Cw0 A VDD 7.445e-17
Cw1 A VSS 3.5427e-16
Cw2 A Y 5.011e-17
Cw3 VDD VSS 3.8328e-16
Cw4 VDD Y 1.9273e-16
Cw5 VSS Y 2.2897e-16
.ends fo4_inverter
