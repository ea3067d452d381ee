v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* latch_hold.sch : output latch delay, write-through and long holds
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {SAE rises, one output falls 100 ps later, SAE falls, both outputs rise back; 20 fF on each DOUT} 160 -290 0 0 0.3 0.3 {}
T {write-throughs pull one output to 0 V with SAE low; xtrue loads 0, reads 1 then 0, xreverse the reverse} 160 -260 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 0 160 0 0 {name=Vout value="pwl(0 0 \{load + edge\} 0 \{load + 2 * edge\} \{vdd\} \{write_2\} \{vdd\} \{write_2 + edge\} 0 \{write_2 + edge + write\} 0 \{write_2 + 2 * edge + write\} \{vdd\} \{fall_2\} \{vdd\} \{fall_2 + edge\} 0 \{fall_2 + 2 * edge + resolve\} 0 \{fall_2 + 3 * edge + resolve\} \{vdd\})"}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=sa_out}
C {gnd.sym} 0 190 0 0 {name=l4 lab=0}
C {vsource.sym} 0 320 0 0 {name=Voutb value="pwl(0 \{vdd\} \{write_1\} \{vdd\} \{write_1 + edge\} 0 \{write_1 + edge + write\} 0 \{write_1 + 2 * edge + write\} \{vdd\} \{fall_1\} \{vdd\} \{fall_1 + edge\} 0 \{fall_1 + 2 * edge + resolve\} 0 \{fall_1 + 3 * edge + resolve\} \{vdd\} \{write_3\} \{vdd\} \{write_3 + edge\} 0 \{write_3 + edge + write\} 0 \{write_3 + 2 * edge + write\} \{vdd\})"}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=sa_outb}
C {gnd.sym} 0 350 0 0 {name=l6 lab=0}
C {vsource.sym} 0 480 0 0 {name=Vsae value="pwl(0 \{vdd\} \{load\} \{vdd\} \{load + edge\} 0 \{read_1\} 0 \{read_1 + edge\} \{vdd\} \{fall_1 + edge + resolve\} \{vdd\} \{fall_1 + 2 * edge + resolve\} 0 \{read_2\} 0 \{read_2 + edge\} \{vdd\} \{fall_2 + edge + resolve\} \{vdd\} \{fall_2 + 2 * edge + resolve\} 0)"}
C {lab_pin.sym} 0 450 0 1 {name=l21 lab=sae}
C {gnd.sym} 0 510 0 0 {name=l22 lab=0}
C {cells/dout_latch.sym} 300 0 0 0 {name=xtrue}
C {lab_pin.sym} 220 -40 0 0 {name=l7 lab=sa_out}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=sa_outb}
C {lab_pin.sym} 220 40 0 0 {name=l23 lab=sae}
C {lab_pin.sym} 380 -40 0 1 {name=l9 lab=dout_true}
C {lab_pin.sym} 300 -80 0 1 {name=l10 lab=vdd}
C {gnd.sym} 300 80 0 0 {name=l11 lab=0}
C {capa.sym} 460 10 0 0 {name=Ctrue value=20f}
C {lab_pin.sym} 460 -20 0 1 {name=l12 lab=dout_true}
C {gnd.sym} 460 40 0 0 {name=l13 lab=0}
C {cells/dout_latch.sym} 300 240 0 0 {name=xreverse}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=sa_outb}
C {lab_pin.sym} 220 240 0 0 {name=l15 lab=sa_out}
C {lab_pin.sym} 220 280 0 0 {name=l24 lab=sae}
C {lab_pin.sym} 380 200 0 1 {name=l16 lab=dout_reverse}
C {lab_pin.sym} 300 160 0 1 {name=l17 lab=vdd}
C {gnd.sym} 300 320 0 0 {name=l18 lab=0}
C {capa.sym} 460 250 0 0 {name=Creverse value=20f}
C {lab_pin.sym} 460 220 0 1 {name=l19 lab=dout_reverse}
C {gnd.sym} 460 280 0 0 {name=l20 lab=0}
C {code_shown.sym} 0 620 0 0 {name=commands only_toplevel=true value="
* read and write timing
.param edge    = 50p
.param sense   = 100p
.param resolve = 1n
.param write   = 1n
.param settle  = 1n
.param pause   = 2u
.param load    = 0.5n

* events: write-through, then read (SAE rise, output fall) and settle
.param write_1 = 2n
.param read_1  = \{write_1 + 2 * edge + write + settle\}
.param fall_1  = \{read_1 + sense\}
.param write_2 = \{fall_1 + 3 * edge + resolve + settle\}
.param read_2  = \{write_2 + 2 * edge + write + pause\}
.param fall_2  = \{read_2 + sense\}
.param write_3 = \{fall_2 + 3 * edge + resolve + settle\}
.param stop    = \{write_3 + 2 * edge + write + pause\}

* samples: held load, after each write-through and read, end of each pause
.csparam vdd_value = \{vdd\}
.csparam sample_0  = \{write_1 - settle / 2\}
.csparam sample_1  = \{write_1 + 2 * edge + write + settle / 2\}
.csparam sample_2  = \{fall_1 + 3 * edge + resolve + settle / 2\}
.csparam sample_3  = \{write_2 + 2 * edge + write + settle / 2\}
.csparam sample_4  = \{read_2\}
.csparam sample_5  = \{fall_2 + 3 * edge + resolve + settle / 2\}
.csparam sample_6  = \{write_3 + 2 * edge + write + settle / 2\}
.csparam sample_7  = \{stop - settle / 2\}

* windows: each write-through, each SAE rise up to the output at VDD/2
.csparam write_1_at = \{write_1\}
.csparam write_2_at = \{write_2\}
.csparam write_3_at = \{write_3\}
.csparam read_1_at  = \{read_1\}
.csparam read_2_at  = \{read_2\}
.csparam fall_1_at  = \{fall_1 + edge / 2\}
.csparam fall_2_at  = \{fall_2 + edge / 2\}

* Hold the maximum step at 1 ns, because ngspice otherwise steps through
* each pause at the 10 ps of the print step.
.tran 10p \{stop\} 0 1n

.control
run
let high = 0.9 * vdd_value
let low  = 0.1 * vdd_value
let half = 0.5 * vdd_value

* loaded state held before the first write-through
meas tran start_true find v(dout_true) at=$&sample_0
meas tran start_reverse find v(dout_reverse) at=$&sample_0
if (start_true lt low) and (start_reverse gt high)
  meas tran true_1 find v(dout_true) at=$&sample_1
  meas tran true_2 find v(dout_true) at=$&sample_2
  meas tran true_3 find v(dout_true) at=$&sample_3
  meas tran true_4 find v(dout_true) at=$&sample_4
  meas tran true_5 find v(dout_true) at=$&sample_5
  meas tran true_6 find v(dout_true) at=$&sample_6
  meas tran true_7 find v(dout_true) at=$&sample_7
  meas tran reverse_1 find v(dout_reverse) at=$&sample_1
  meas tran reverse_2 find v(dout_reverse) at=$&sample_2
  meas tran reverse_3 find v(dout_reverse) at=$&sample_3
  meas tran reverse_4 find v(dout_reverse) at=$&sample_4
  meas tran reverse_5 find v(dout_reverse) at=$&sample_5
  meas tran reverse_6 find v(dout_reverse) at=$&sample_6
  meas tran reverse_7 find v(dout_reverse) at=$&sample_7

  * worst level through each write-through and each SAE rise
  meas tran true_write_1 max v(dout_true) from=$&write_1_at to=$&sample_1
  meas tran true_write_2 min v(dout_true) from=$&write_2_at to=$&sample_3
  meas tran true_write_3 max v(dout_true) from=$&write_3_at to=$&sample_6
  meas tran true_open_1 max v(dout_true) from=$&read_1_at to=$&fall_1_at
  meas tran true_open_2 min v(dout_true) from=$&read_2_at to=$&fall_2_at
  meas tran reverse_write_1 min v(dout_reverse) from=$&write_1_at to=$&sample_1
  meas tran reverse_write_2 max v(dout_reverse) from=$&write_2_at to=$&sample_3
  meas tran reverse_write_3 min v(dout_reverse) from=$&write_3_at to=$&sample_6
  meas tran reverse_open_1 min v(dout_reverse) from=$&read_1_at to=$&fall_1_at
  meas tran reverse_open_2 max v(dout_reverse) from=$&read_2_at to=$&fall_2_at

  let true_errors = (true_1 gt low) + (true_2 lt high) + (true_3 lt high) + (true_4 lt high) + (true_5 gt low) + (true_6 gt low) + (true_7 gt low) + (true_write_1 gt low) + (true_write_2 lt high) + (true_write_3 gt low) + (true_open_1 gt low) + (true_open_2 lt high)
  let reverse_errors = (reverse_1 lt high) + (reverse_2 gt low) + (reverse_3 gt low) + (reverse_4 gt low) + (reverse_5 lt high) + (reverse_6 lt high) + (reverse_7 lt high) + (reverse_write_1 lt high) + (reverse_write_2 gt low) + (reverse_write_3 lt high) + (reverse_open_1 lt high) + (reverse_open_2 gt low)
  let held_errors = true_errors + reverse_errors
  print held_errors

  * slowest of the four DOUT edges of the reads, once every level held
  if held_errors eq 0
    meas tran rise_true trig v(sa_outb) val=$&half td=$&read_1_at fall=1 targ v(dout_true) val=$&half td=$&read_1_at rise=1
    meas tran fall_true trig v(sa_out) val=$&half td=$&read_2_at fall=1 targ v(dout_true) val=$&half td=$&read_2_at fall=1
    meas tran fall_reverse trig v(sa_outb) val=$&half td=$&read_1_at fall=1 targ v(dout_reverse) val=$&half td=$&read_1_at fall=1
    meas tran rise_reverse trig v(sa_out) val=$&half td=$&read_2_at fall=1 targ v(dout_reverse) val=$&half td=$&read_2_at rise=1
    let rise_slowest  = (rise_true + rise_reverse + abs(rise_true - rise_reverse)) / 2
    let fall_slowest  = (fall_true + fall_reverse + abs(fall_true - fall_reverse)) / 2
    let dout_delay_ps = 1e12 * (rise_slowest + fall_slowest + abs(rise_slowest - fall_slowest)) / 2
    print dout_delay_ps
  end
end
.endc
"}
