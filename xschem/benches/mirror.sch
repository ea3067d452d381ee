v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mirror.sch : output current of the current mirror at VDD/2
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {20 uA into the reference, output held at VDD/2} 160 -200 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {isource.sym} 160 -100 0 0 {name=Iref value="\{reference_current\}"}
C {lab_pin.sym} 160 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 160 -70 0 1 {name=l4 lab=iref}
C {cells/current_mirror.sym} 300 0 0 0 {name=xdut}
C {lab_pin.sym} 220 -20 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 380 -20 0 1 {name=l6 lab=iout}
C {gnd.sym} 300 80 0 0 {name=l7 lab=0}
C {vsource.sym} 460 30 0 0 {name=Vout value="\{vdd / 2\}"}
C {lab_pin.sym} 460 0 0 1 {name=l8 lab=iout}
C {gnd.sym} 460 60 0 0 {name=l9 lab=0}
C {code_shown.sym} 0 160 0 0 {name=commands only_toplevel=true value="tcleval(
.param reference_current = 20u
.csparam reference_current = \{reference_current\}
.csparam ratio = [expr \{double([kit_size current_mirror output_fingers]) / [kit_size current_mirror reference_fingers]\}]
.control
op
let ratio_error_pct = 100 * ((-i(vout) / reference_current) / ratio - 1)
print ratio_error_pct
.endc
)"}
