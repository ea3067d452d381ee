* ----------------------------------------------------------------------------
* ports.spice : bitcell netlist with the storage nodes as ports
* ----------------------------------------------------------------------------
.subckt bitcell BL BLB WL VDD VSS Q QB
Xaccess_left BL WL Q VSS sky130_fd_pr__nfet_01v8 L={access_length} W={access_width} nf=1
.ends
