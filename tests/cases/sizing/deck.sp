* bitcell sizing sweeps at sf_cold
* ----------------------------------------------------------------------------
* sizing.sp : bitcell sizing sweeps at one corner
* ----------------------------------------------------------------------------
.lib sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param supply=1.8
.param access_width=0.42 access_length=0.15 pull_down_width=1 pull_down_length=0.15 pull_up_width=0.42 pull_up_length=0.15

* netlisted bitcell, sizes by parameter name
.include bitcell.spice

vsupply vdd    0 {supply}
vforce  forced 0 0

* read butterfly, curve A forces Q, curve B forces QB
xread_a    vdd vdd vdd vdd 0 bitcell
xread_b    vdd vdd vdd vdd 0 bitcell
vread_a_q  xread_a.q  forced 0
vread_b_qb xread_b.qb forced 0
.nodeset v(xread_a.qb)={supply} v(xread_b.q)={supply}

* write, BL falls as the forced node rises
ewrite write_bl 0 vol='supply - v(forced)'
xwrite write_bl vdd vdd vdd 0 bitcell
.nodeset v(xwrite.q)={supply} v(xwrite.qb)=0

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
wrdata run_0000.txt v(xread_a.qb) v(xread_b.q) v(write_bl) v(xwrite.q) v(xwrite.qb)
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
wrdata run_0001.txt v(xread_a.qb) v(xread_b.q)
destroy all
echo sizing runs done
.endc
.end
