* ----------------------------------------------------------------------------
* unit_inverter.spice : fan-out delays of the logical-effort unit inverter
* ----------------------------------------------------------------------------

* unit inverter, PMOS 2.6 times the NMOS for equal saturation currents
.subckt unit_inverter a y vdd
xpull_up y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.689 as=0.689 pd=5.73 ps=5.73
xpull_down y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.265 as=0.265 pd=2.53 ps=2.53
.ends

.subckt load_of_three a vdd
x1 a y1 vdd unit_inverter
x2 a y2 vdd unit_inverter
x3 a y3 vdd unit_inverter
.ends

vdd vdd 0 1.8
vin in 0 pulse(0 1.8 100p 50p 50p 1n 2n)

* fan-out of one
xshape_1 in a_1 vdd unit_inverter
xstage_1 a_1 b_1 vdd unit_inverter
xload_1 b_1 c_1 vdd unit_inverter
xend_1 c_1 d_1 vdd unit_inverter

* fan-out of four
xshape_4 in a_4 vdd unit_inverter
xextra_a a_4 vdd load_of_three
xstage_4 a_4 b_4 vdd unit_inverter
xextra_b b_4 vdd load_of_three
xload_4 b_4 c_4 vdd unit_inverter
xextra_c c_4 vdd load_of_three
xend_4 c_4 d_4 vdd unit_inverter

* fan-out of one with 10 fF more
xshape_c in a_c vdd unit_inverter
xstage_c a_c b_c vdd unit_inverter
cextra b_c 0 10f
xload_c b_c c_c vdd unit_inverter
xend_c c_c d_c vdd unit_inverter

.tran 1p 2.2n
.control
run
meas tran rise_1 trig v(a_1) val=0.9 fall=1 targ v(b_1) val=0.9 rise=1
meas tran fall_1 trig v(a_1) val=0.9 rise=1 targ v(b_1) val=0.9 fall=1
meas tran rise_4 trig v(a_4) val=0.9 fall=1 targ v(b_4) val=0.9 rise=1
meas tran fall_4 trig v(a_4) val=0.9 rise=1 targ v(b_4) val=0.9 fall=1
meas tran rise_c trig v(a_c) val=0.9 fall=1 targ v(b_c) val=0.9 rise=1
meas tran fall_c trig v(a_c) val=0.9 rise=1 targ v(b_c) val=0.9 fall=1
let fanout_1_ps = 1e12 * (rise_1 + fall_1) / 2
let fanout_4_ps = 1e12 * (rise_4 + fall_4) / 2
let fanout_1_10ff_ps = 1e12 * (rise_c + fall_c) / 2
print fanout_1_ps fanout_4_ps fanout_1_10ff_ps
.endc
