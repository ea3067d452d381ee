* signoff extract signoff/sram_sky130.toml bitcell precharge column_mux write_driver
* column_mux, extracted by Magic
.subckt column_mux BL BLB SBL SBLB COL COL_B VDD VSS
X0 BLB COL SBLB VSS sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X1 BLB COL_B SBLB VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X2 SBL COL BL VSS sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
X3 SBL COL_B BL VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.15
Cw0 BL BLB 5.34e-18
Cw1 BL COL 2.407e-17
Cw2 BL COL_B 7.682e-17
Cw3 BL SBL 4.6097e-16
Cw4 BL VDD 1.819e-16
Cw5 BL VSS 2.2289e-16
Cw6 BLB COL 2.316e-17
Cw7 BLB COL_B 7.601e-17
Cw8 BLB SBL 3.982e-17
Cw9 BLB SBLB 4.9633e-16
Cw10 BLB VDD 1.8136e-16
Cw11 BLB VSS 2.2224e-16
Cw12 COL COL_B 4.719e-17
Cw13 COL SBL 2.3477e-16
Cw14 COL SBLB 1.2918e-16
Cw15 COL VDD 2.27e-17
Cw16 COL VSS 9.2921e-16
Cw17 COL_B SBL 1.0828e-16
Cw18 COL_B SBLB 6.369e-17
Cw19 COL_B VDD 8.903e-16
Cw20 COL_B VSS 8.803e-17
Cw21 SBL SBLB 3.174e-16
Cw22 SBL VDD 9.156e-17
Cw23 SBL VSS 3.6686e-16
Cw24 SBLB VDD 1.1666e-16
Cw25 SBLB VSS 2.8463e-16
Cw26 VDD VSS 2.25399e-15
.ends column_mux
