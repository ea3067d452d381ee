* bitcell sizing sweeps at sf_cold
* ----------------------------------------------------------------------------
* sizing.sp : bitcell sizing sweeps at one corner
* ----------------------------------------------------------------------------
.lib sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param supply=1.8
.param access_width=0.42 access_length=0.15 pull_down_width=1 pull_down_length=0.15 pull_up_width=0.42 pull_up_length=0.15

* bitcell, sizes in um
.subckt bitcell_6t bl blb wl vdd vss q qb
XM1 q  wl bl  vss sky130_fd_pr__nfet_01v8 W={access_width}    L={access_length}
XM2 qb wl blb vss sky130_fd_pr__nfet_01v8 W={access_width}    L={access_length}
XM3 q  qb vss vss sky130_fd_pr__nfet_01v8 W={pull_down_width} L={pull_down_length}
XM4 qb q  vss vss sky130_fd_pr__nfet_01v8 W={pull_down_width} L={pull_down_length}
XM5 q  qb vdd vdd sky130_fd_pr__pfet_01v8 W={pull_up_width}   L={pull_up_length}
XM6 qb q  vdd vdd sky130_fd_pr__pfet_01v8 W={pull_up_width}   L={pull_up_length}
.ends

vsupply vdd    0 {supply}
vforce  forced 0 0

* read butterfly, curve A forces Q, curve B forces QB
xread_a vdd vdd vdd vdd 0 forced    read_a_qb bitcell_6t
xread_b vdd vdd vdd vdd 0 read_b_q  forced    bitcell_6t
.nodeset v(read_a_qb)={supply} v(read_b_q)={supply}

* write, BL falls as the forced node rises
ewrite write_bl 0 vol='supply - v(forced)'
xwrite write_bl vdd vdd vdd 0 write_q write_qb bitcell_6t
.nodeset v(write_q)={supply} v(write_qb)=0

.control
set wr_singlescale
set wr_vecnames
* run 0
alterparam supply = 1.8
alterparam access_width = 0.42
alterparam access_length = 0.15
alterparam pull_down_width = 1
alterparam pull_down_length = 0.15
alterparam pull_up_width = 0.42
alterparam pull_up_length = 0.15
reset
dc vforce 0 1.8 0.01
wrdata run_0000.txt v(read_a_qb) v(read_b_q) v(write_bl) v(write_q) v(write_qb)
destroy all
* run 1
alterparam supply = 1.62
alterparam access_width = 0.56
alterparam access_length = 0.15
alterparam pull_down_width = 1
alterparam pull_down_length = 0.15
alterparam pull_up_width = 0.42
alterparam pull_up_length = 0.15
reset
dc vforce 0 1.62 0.009
wrdata run_0001.txt v(read_a_qb) v(read_b_q)
destroy all
echo sizing runs done
.endc
.end
