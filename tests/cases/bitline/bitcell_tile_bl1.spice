* bitcell_tile, the lines on BL1, made by
*   signoff extract signoff/sram_sky130.toml bitcell_tile
*   grep -E '^\.(subckt|ends)|[[:space:]]BL1([[:space:]]|$)' build/extracted/bitcell_tile.spice
.subckt bitcell_tile BL0 BLB0 BL1 BLB1 BL2 BLB2 WL0 WL1 WL2 VDD VSS
X0 BL1 WL0 xr0c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.0819 pd=0.81 as=0.13825 ps=1.305 w=0.42 l=0.15
X38 xr1c1_q WL1 BL1 VSS sky130_fd_pr__nfet_01v8 ad=0.13825 pd=1.305 as=0.0819 ps=0.81 w=0.42 l=0.15
X42 BL1 WL2 xr2c1_q VSS sky130_fd_pr__nfet_01v8 ad=0.1344 pd=1.48 as=0.13825 ps=1.305 w=0.42 l=0.15
Cw11 BL1 BL2 2.316e-17
Cw12 BL1 VDD 1.7104e-16
Cw13 BL1 VSS 2.7191e-16
Cw14 BL1 WL0 6.548e-17
Cw15 BL1 WL1 6.548e-17
Cw16 BL1 WL2 6.548e-17
Cw17 BL1 xr0c1_q 4.373e-17
Cw18 BL1 xr0c1_qb 6.96e-18
Cw19 BL1 xr1c1_q 4.456e-17
Cw20 BL1 xr1c1_qb 6.96e-18
Cw21 BL1 xr2c1_q 4.449e-17
Cw22 BL1 xr2c1_qb 6.96e-18
.ends bitcell_tile
