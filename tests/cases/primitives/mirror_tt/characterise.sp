* current mirror finger at tt
* ----------------------------------------------------------------------------
* characterise.sp : one mirror finger, diode and output sweeps
* ----------------------------------------------------------------------------
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* diode-connected finger, drain current through vdiode
vgate  gate  0 0
vdiode gate  diode_drain 0
xdiode diode_drain gate 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1

* output finger, drain current out of vdrain
vbias  bias  0 0
vdrain drain 0 0
xoutput drain bias 0 0 sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.4 1.2 0.002
wrdata diode.txt i(vdiode)
meas dc gate_bias find v(gate) when i(vdiode)=1e-05
alter vbias dc = $&gate_bias
dc vdrain 0 1.98 0.005
let drain_current = -i(vdrain)
wrdata output.txt drain_current
echo characterisation done
.endc
.end
