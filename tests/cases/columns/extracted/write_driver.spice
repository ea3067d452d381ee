* signoff extract signoff/sram_sky130.toml bitcell precharge column_mux write_driver
* write_driver, extracted by Magic
.subckt write_driver SBL SBLB DIN WE VDD VSS
X0 sblb_tail DIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X1 din_b DIN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2226 pd=2.21 as=0.2226 ps=2.21 w=0.84 l=0.15
X2 SBLB WE sblb_tail VSS sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X3 sbl_tail WE SBL VSS sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X4 din_b DIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X5 VSS din_b sbl_tail VSS sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
Cw0 DIN SBL 3.61e-18
Cw1 DIN SBLB 5.403e-17
Cw2 DIN VDD 1.2525e-16
Cw3 DIN VSS 4.5664e-16
Cw4 DIN WE 4.02e-17
Cw5 DIN din_b 1.8965e-16
Cw6 DIN sblb_tail 1.966e-17
Cw7 SBL SBLB 8.2e-18
Cw8 SBL VDD 2.0646e-16
Cw9 SBL VSS 5.6228e-16
Cw10 SBL WE 7.855e-17
Cw11 SBL din_b 3.124e-17
Cw12 SBL sbl_tail 1.7732e-16
Cw13 SBLB VDD 1.6676e-16
Cw14 SBLB VSS 5.146e-16
Cw15 SBLB WE 7.855e-17
Cw16 SBLB din_b 2.045e-17
Cw17 SBLB sblb_tail 1.7732e-16
Cw18 VDD VSS 1.70271e-15
Cw19 VDD WE 8.939e-17
Cw20 VDD din_b 1.9295e-16
Cw21 VDD sbl_tail 4.52e-18
Cw22 VDD sblb_tail 4.27e-18
Cw23 VSS WE 1.54152e-15
Cw24 VSS din_b 3.576e-16
Cw25 VSS sbl_tail 1.9951e-16
Cw26 VSS sblb_tail 1.9877e-16
Cw27 WE din_b 3.341e-17
Cw28 WE sbl_tail 3.214e-17
Cw29 WE sblb_tail 3.214e-17
Cw30 din_b sbl_tail 1.75e-17
.ends write_driver
