* signoff extract signoff/sram_sky130.toml bitcell precharge column_mux write_driver
* bitcell, extracted by Magic
.subckt bitcell BL BLB WL VDD VSS
X0 VDD q qb VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 BL WL q VSS sky130_fd_pr__nfet_01v8 ad=0.1344 pd=1.48 as=0.13825 ps=1.305 w=0.42 l=0.15
X2 VSS q qb VSS sky130_fd_pr__nfet_01v8 ad=0.2597 pd=2.49 as=0.13825 ps=1.305 w=0.98 l=0.15
X3 q qb VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 qb WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.1344 ps=1.48 w=0.42 l=0.15
X5 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.2597 ps=2.49 w=0.98 l=0.15
Cw0 BL VDD 6.939e-17
Cw1 BL VSS 1.556e-16
Cw2 BL WL 6.548e-17
Cw3 BL q 4.366e-17
Cw4 BL qb 6.96e-18
Cw5 BLB VDD 6.939e-17
Cw6 BLB VSS 1.556e-16
Cw7 BLB WL 6.548e-17
Cw8 BLB q 6.96e-18
Cw9 BLB qb 4.366e-17
Cw10 VDD VSS 6.7245e-16
Cw11 VDD WL 9.234e-17
Cw12 VDD q 1.9591e-16
Cw13 VDD qb 1.9591e-16
Cw14 VSS WL 1.80116e-15
Cw15 VSS q 2.3716e-16
Cw16 VSS qb 2.3716e-16
Cw17 WL q 5.034e-17
Cw18 WL qb 5.034e-17
Cw19 q qb 1.0005e-16
.ends bitcell
