#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# third_state.sh : read-biased bitcell started near Q = QB
# ----------------------------------------------------------------------------
# usage: bash doc/studies/third_state.sh PULL_DOWN_WIDTH_UM [Q QB]
set -euo pipefail
width=${1:?pull-down width in um}
q=${2:-0.752}
qb=${3:-0.748}
folder=$(mktemp -d)
cat > "$folder/third_state.spice" <<DECK
third stable state study
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param vdd=1.62

* bitcell, access and pull-up at the sized values
.subckt cell bl blb wl vdd vss
xaccess_left   bl  wl q  vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
xpull_up_left  q   qb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xpull_down_left  q  qb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=$width
xpull_up_right qb  q  vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
xpull_down_right qb q vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=$width
xaccess_right  blb wl qb vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

* wordline and both bitlines at VDD
vdd vdd 0 {vdd}
x1 vdd vdd vdd vdd 0 cell
.ic v(x1.q)=$q v(x1.qb)=$qb

.control
set num_threads=1
tran 10p 20n uic
print v(x1.q)[length(time)-1] v(x1.qb)[length(time)-1]
.endc
.end
DECK
(cd "$folder" && ngspice -b third_state.spice 2>&1 | grep '\[length')
rm -rf "$folder"
