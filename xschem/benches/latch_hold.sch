v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* latch_hold.sch : output latch delay and hold through long pauses
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sense-amp outputs reset high; one falls in 50 ps for 1 ns a read; 20 fF on each DOUT} 160 -260 0 0 0.3 0.3 {}
T {xtrue loads 0, reads 1 then 0; xreverse holds the reverse data} 160 -230 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 0 160 0 0 {name=Vout value="pwl(0 0 \{load\} 0 \{load + edge\} \{vdd\} \{read_2\} \{vdd\} \{read_2 + edge\} 0 \{read_2 + edge + resolve\} 0 \{read_2 + 2 * edge + resolve\} \{vdd\})"}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=sa_out}
C {gnd.sym} 0 190 0 0 {name=l4 lab=0}
C {vsource.sym} 0 320 0 0 {name=Voutb value="pwl(0 \{vdd\} \{read_1\} \{vdd\} \{read_1 + edge\} 0 \{read_1 + edge + resolve\} 0 \{read_1 + 2 * edge + resolve\} \{vdd\})"}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=sa_outb}
C {gnd.sym} 0 350 0 0 {name=l6 lab=0}
C {cells/dout_latch.sym} 300 0 0 0 {name=xtrue}
C {lab_pin.sym} 220 -20 0 0 {name=l7 lab=sa_out}
C {lab_pin.sym} 220 20 0 0 {name=l8 lab=sa_outb}
C {lab_pin.sym} 380 -20 0 1 {name=l9 lab=dout_true}
C {lab_pin.sym} 300 -80 0 1 {name=l10 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l11 lab=0}
C {capa.sym} 460 10 0 0 {name=Ctrue value=20f}
C {lab_pin.sym} 460 -20 0 1 {name=l12 lab=dout_true}
C {gnd.sym} 460 40 0 0 {name=l13 lab=0}
C {cells/dout_latch.sym} 300 240 0 0 {name=xreverse}
C {lab_pin.sym} 220 220 0 0 {name=l14 lab=sa_outb}
C {lab_pin.sym} 220 260 0 0 {name=l15 lab=sa_out}
C {lab_pin.sym} 380 220 0 1 {name=l16 lab=dout_reverse}
C {lab_pin.sym} 300 160 0 1 {name=l17 lab=vdd}
C {gnd.sym} 300 320 0 0 {name=l18 lab=0}
C {capa.sym} 460 250 0 0 {name=Creverse value=20f}
C {lab_pin.sym} 460 220 0 1 {name=l19 lab=dout_reverse}
C {gnd.sym} 460 280 0 0 {name=l20 lab=0}
C {code_shown.sym} 0 460 0 0 {name=commands only_toplevel=true value="
* read timing
.param edge    = 50p
.param resolve = 1n
.param pause   = 2u
.param load    = 0.5n
.param read_1  = 2n
.param read_2  = \{read_1 + 2 * edge + resolve + pause\}
.param stop    = \{read_2 + 2 * edge + resolve + pause + 1n\}

* sample times: held load, after each reset, at the end of each pause
.csparam vdd_value = \{vdd\}
.csparam sample_0  = \{read_1 - load\}
.csparam sample_1  = \{read_1 + 2 * edge + resolve + 1n\}
.csparam sample_2  = \{read_2\}
.csparam sample_3  = \{read_2 + 2 * edge + resolve + 1n\}
.csparam sample_4  = \{stop - 1n\}

* Hold the maximum step at 1 ns, because ngspice otherwise steps through
* each pause at the 10 ps of the print step.
.tran 10p \{stop\} 0 1n

.control
run
let high = 0.9 * vdd_value
let low  = 0.1 * vdd_value
let half = 0.5 * vdd_value

* loaded state held before the first read
meas tran start_true find v(dout_true) at=$&sample_0
meas tran start_reverse find v(dout_reverse) at=$&sample_0
if (start_true lt low) and (start_reverse gt high)
  meas tran true_1 find v(dout_true) at=$&sample_1
  meas tran true_2 find v(dout_true) at=$&sample_2
  meas tran true_3 find v(dout_true) at=$&sample_3
  meas tran true_4 find v(dout_true) at=$&sample_4
  meas tran reverse_1 find v(dout_reverse) at=$&sample_1
  meas tran reverse_2 find v(dout_reverse) at=$&sample_2
  meas tran reverse_3 find v(dout_reverse) at=$&sample_3
  meas tran reverse_4 find v(dout_reverse) at=$&sample_4
  let held_errors = (true_1 lt high) + (true_2 lt high) + (true_3 gt low) + (true_4 gt low) + (reverse_1 gt low) + (reverse_2 gt low) + (reverse_3 lt high) + (reverse_4 lt high)
  print held_errors

  * slowest of the four DOUT edges, once every read has landed
  if held_errors eq 0
    meas tran rise_true trig v(sa_outb) val=$&half fall=1 targ v(dout_true) val=$&half rise=1
    meas tran fall_true trig v(sa_out) val=$&half fall=1 targ v(dout_true) val=$&half fall=1
    meas tran fall_reverse trig v(sa_outb) val=$&half fall=1 targ v(dout_reverse) val=$&half fall=1
    meas tran rise_reverse trig v(sa_out) val=$&half fall=1 targ v(dout_reverse) val=$&half rise=1
    let rise_slowest  = (rise_true + rise_reverse + abs(rise_true - rise_reverse)) / 2
    let fall_slowest  = (fall_true + fall_reverse + abs(fall_true - fall_reverse)) / 2
    let dout_delay_ps = 1e12 * (rise_slowest + fall_slowest + abs(rise_slowest - fall_slowest)) / 2
    print dout_delay_ps
  end
end
.endc
"}
