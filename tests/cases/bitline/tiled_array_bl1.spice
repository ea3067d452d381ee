* tiled_array, the lines on BL1, made by
*   signoff extract signoff/sram_sky130.toml tiled_array
*   grep -E '^\.(subckt|ends)|[[:space:]]BL1([[:space:]]|$)' build/extracted/tiled_array.spice
.subckt tiled_array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 VDD VSS
X23 BL1 VSS net_11_645_5_47 VSS sky130_fd_pr__nfet_01v8 ad=0.1344 pd=1.48 as=0.13825 ps=1.305 w=0.42 l=0.15
X52 xcore_r1_c1_q WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X96 net_11_645_0_14 VSS BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.1344 ps=1.48 w=0.42 l=0.15
X106 BL1 WL2 xcore_r2_c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X111 BL1 WL0 xcore_r0_c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X209 xcore_r3_c1_q WL3 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
Cw19 BL1 BL2 4.631e-17
Cw20 BL1 VDD 3.2702e-16
Cw21 BL1 VSS 6.0377e-16
Cw22 BL1 WL0 6.548e-17
Cw23 BL1 WL1 6.548e-17
Cw24 BL1 WL2 6.548e-17
Cw25 BL1 WL3 6.548e-17
Cw26 BL1 net_11_645_0_14 4.449e-17
Cw27 BL1 net_11_645_5_47 4.449e-17
Cw28 BL1 net_11_775_0_29 6.96e-18
Cw29 BL1 net_11_775_5_22 6.96e-18
Cw30 BL1 xcore_r0_c1_q 4.456e-17
Cw31 BL1 xcore_r0_c1_qb 6.96e-18
Cw32 BL1 xcore_r1_c1_q 4.456e-17
Cw33 BL1 xcore_r1_c1_qb 6.96e-18
Cw34 BL1 xcore_r2_c1_q 4.456e-17
Cw35 BL1 xcore_r2_c1_qb 6.96e-18
Cw36 BL1 xcore_r3_c1_q 4.456e-17
Cw37 BL1 xcore_r3_c1_qb 6.96e-18
.ends tiled_array
