* tiled_array, the lines on WL1, made by
*   signoff run signoff/sram_sky130.toml --only drc,lvs,pex
*   grep -E '^\.(subckt|ends)|[[:space:]]WL1([[:space:]]|$)' build/signoff/sram_sky130/netlists/tiled_array.spice
.subckt tiled_array BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 WL0 WL1 WL2 WL3 VDD VSS
X26 BLB1 WL1 xcore_r1_c1_qb VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X52 xcore_r1_c1_q WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X70 VDD WL1 net_0_395_2_21 VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X78 xcore_r1_c0_q WL1 BL0 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X83 VDD WL1 net_28_715_2_59 VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X112 BLB3 WL1 xcore_r1_c3_qb VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X135 xcore_r1_c3_q WL1 BL3 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X150 net_0_265_2_06 WL1 VDD VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X162 BLB0 WL1 xcore_r1_c0_qb VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X166 xcore_r1_c2_q WL1 BL2 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X202 net_28_845_2_34 WL1 VDD VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X211 BLB2 WL1 xcore_r1_c2_qb VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
Cw4 BL0 WL1 6.548e-17
Cw23 BL1 WL1 6.548e-17
Cw41 BL2 WL1 6.548e-17
Cw60 BL3 WL1 6.548e-17
Cw79 BLB0 WL1 6.548e-17
Cw97 BLB1 WL1 6.548e-17
Cw116 BLB2 WL1 6.548e-17
Cw134 BLB3 WL1 6.548e-17
Cw161 VDD WL1 9.236e-17
Cw162 VDD WL1 9.236e-17
Cw163 VDD WL1 9.249e-17
Cw164 VDD WL1 9.249e-17
Cw165 VDD WL1 2.434e-16
Cw166 VDD WL1 2.4353e-16
Cw264 VSS WL1 8.6228e-15
Cw339 WL0 WL1 4.9437e-16
Cw360 WL1 WL2 5.5193e-16
Cw361 WL1 net_0_265_2_06 4.577e-17
Cw362 WL1 net_0_395_2_21 4.494e-17
Cw363 WL1 net_28_715_2_59 4.486e-17
Cw364 WL1 net_28_845_2_34 4.568e-17
Cw365 WL1 xcore_r0_c0_q 1.22e-18
Cw366 WL1 xcore_r0_c1_q 1.22e-18
Cw367 WL1 xcore_r0_c2_q 1.22e-18
Cw368 WL1 xcore_r0_c3_q 1.22e-18
Cw369 WL1 xcore_r1_c0_q 5.106e-17
Cw370 WL1 xcore_r1_c0_qb 5.112e-17
Cw371 WL1 xcore_r1_c1_q 5.12e-17
Cw372 WL1 xcore_r1_c1_qb 5.12e-17
Cw373 WL1 xcore_r1_c2_q 5.112e-17
Cw374 WL1 xcore_r1_c2_qb 5.112e-17
Cw375 WL1 xcore_r1_c3_q 5.115e-17
Cw376 WL1 xcore_r1_c3_qb 5.12e-17
Cw377 WL1 xcore_r2_c0_qb 1.22e-18
Cw378 WL1 xcore_r2_c1_qb 1.22e-18
Cw379 WL1 xcore_r2_c2_qb 1.22e-18
Cw380 WL1 xcore_r2_c3_qb 1.22e-18
.ends tiled_array
