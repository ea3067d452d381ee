* signoff extract signoff/sram_sky130.toml bitcell precharge column_mux write_driver
* precharge, extracted by Magic
.subckt precharge BL BLB PRE_B VDD
X0 BLB PRE_B BL VDD sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X1 VDD PRE_B BLB VDD sky130_fd_pr__pfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X2 BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
Cw0 BL BLB 2.1882e-16
Cw1 BL PRE_B 1.6768e-16
Cw2 BL VDD 4.8645e-16
Cw3 BL untied_substrate 1.869e-16
Cw4 BLB PRE_B 1.6768e-16
Cw5 BLB VDD 4.8645e-16
Cw6 BLB untied_substrate 1.869e-16
Cw7 PRE_B VDD 4.454e-16
Cw8 PRE_B untied_substrate 4.3311e-16
Cw9 VDD untied_substrate 2.28207e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends precharge
