* ----------------------------------------------------------------------------
* numbers.spice : bitcell netlist sized in numbers
* ----------------------------------------------------------------------------
.subckt bitcell BL BLB WL VDD VSS
Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
