v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sa_resolve.sch : latch resolve time at a 60 mV split
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {BL at VDD, BLB 60 mV below; 16 fF output load, the input of the output latch} 220 -220 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vbl value="\{vdd\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=bl}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vblb value="\{vdd-0.06\}"}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=blb}
C {gnd.sym} 200 30 0 0 {name=l6 lab=0}
C {vsource.sym} 300 0 0 0 {name=Vsae value="pulse(0 \{vdd\} 200p 20p 20p 10n 20n)"}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=sae}
C {gnd.sym} 300 30 0 0 {name=l8 lab=0}
C {cells/sense_amp.sym} 520 0 0 0 {name=xdut}
C {lab_pin.sym} 440 -40 0 0 {name=l9 lab=bl}
C {lab_pin.sym} 440 0 0 0 {name=l10 lab=blb}
C {lab_pin.sym} 440 40 0 0 {name=l11 lab=sae}
C {lab_pin.sym} 600 -40 0 1 {name=l12 lab=out}
C {lab_pin.sym} 600 0 0 1 {name=l13 lab=outb}
C {lab_pin.sym} 520 -80 0 1 {name=l14 lab=vdd}
C {gnd.sym} 520 80 0 0 {name=l15 lab=0}
C {capa.sym} 700 30 0 0 {name=Cout value=16f}
C {lab_pin.sym} 700 0 0 1 {name=l16 lab=out}
C {gnd.sym} 700 60 0 0 {name=l17 lab=0}
C {capa.sym} 800 30 0 0 {name=Coutb value=16f}
C {lab_pin.sym} 800 0 0 1 {name=l18 lab=outb}
C {gnd.sym} 800 60 0 0 {name=l19 lab=0}
C {code_shown.sym} 0 160 0 0 {name=commands only_toplevel=true value="
.control
tran 1p 1n
set wr_singlescale
set wr_vecnames
wrdata sa_resolve.txt v(sae) v(bl) v(blb) v(out) v(outb)
.endc
"}
