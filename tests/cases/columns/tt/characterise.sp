* column cells at tt
* ----------------------------------------------------------------------------
* characterise.sp : currents and storage node of the column cells
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vsupply vdd 0 1.8

* precharge finger, gate on ground
vprecharge precharge_bl 0 0
xprecharge precharge_bl 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1

* write path: pass gates, enable and data fingers on
vpath path_bl 0 1.8
xpass_n path_bl vdd path_sbl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xpass_p path_bl 0 path_sbl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
xenable path_sbl vdd path_tail 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xdata path_tail vdd 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1

* written storage node: access into the bitline against the pull-up
vflip flip_q 0 1.8
vflip_bl flip_bl 0 0
xflip_up flip_q 0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xflip_access flip_bl vdd flip_q 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1

* gates on the storage node, the far node held low
vstorage storage_q 0 dc 0.9 ac 1
vfar storage_qb 0 0
xstorage_up storage_qb storage_q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
xstorage_down storage_qb storage_q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.98 nf=1


.control
set wr_singlescale
set wr_vecnames
dc vprecharge 0 1.8 0.005
let precharge_current = i(vprecharge)
wrdata precharge.txt precharge_current
dc vpath 0 1.8 0.005
let path_current = -i(vpath)
wrdata path.txt path_current
dc vflip 0 1.8 0.02 vflip_bl 0 1.8 0.02
let flip_current = -i(vflip)
let access_current = i(vflip_bl)
wrdata flip.txt flip_current access_current v(flip_bl)
ac lin 10 1e+06 1e+07
let storage_capacitance = -imag(i(vstorage)) / (2 * pi * real(frequency))
wrdata storage.txt storage_capacitance
echo characterisation done
.endc
.end
