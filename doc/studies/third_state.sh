#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# third_state.sh : read-biased bitcell started near Q = QB
# ----------------------------------------------------------------------------
set -euo pipefail
width=${1:?pull-down width in um}
q=${2:-0.752}
qb=${3:-0.748}
root=$(cd "$(dirname "$0")/../.." && pwd)

# netlisted bitcell and the sized values
netlist=$(cd "$root" && python3 -m yertime.xschem --kit sky130 --parametric)
sizes=$(cd "$root" && python3 -c '
from yertime.kits import sizes
from yertime.sizing.deck import SIZE_KEYS, micrometres
table = sizes.load("sky130")["bitcell"]
print(" ".join(f"{key}={micrometres(table[key])}" for key in SIZE_KEYS if key != "pull_down_width"))
')

folder=$(mktemp -d)
trap 'rm -rf "$folder"' EXIT
cat > "$folder/third_state.spice" <<DECK
third stable state study
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp -40
.param vdd=1.62
.param $sizes pull_down_width=$width
.include $netlist

* wordline and both bitlines at VDD
vdd vdd 0 {vdd}
x1 vdd vdd vdd vdd 0 bitcell
.ic v(x1.q)=$q v(x1.qb)=$qb

.control
set num_threads=1
tran 10p 20n uic
print v(x1.q)[length(time)-1] v(x1.qb)[length(time)-1]
.endc
.end
DECK
# Keep the whole log, because a failed run prints no node voltages.
if ! (cd "$folder" && ngspice -b third_state.spice > ngspice.log 2>&1); then
    cat "$folder/ngspice.log" >&2
    exit 1
fi
grep '\[length' "$folder/ngspice.log"
