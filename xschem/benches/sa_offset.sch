v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sa_offset.sch : split at which the latch decision flips
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {higher input at VDD, lower input a split below; 16 fF output load, the input of the output latch} 220 -220 0 0 0.3 0.3 {}
C {vsource.sym} 0 0 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l2 lab=0}
C {vsource.sym} 100 0 0 0 {name=Vbl value="\{vdd\}"}
C {lab_pin.sym} 100 -30 0 1 {name=l3 lab=bl}
C {gnd.sym} 100 30 0 0 {name=l4 lab=0}
C {vsource.sym} 200 0 0 0 {name=Vblb value="\{vdd\}"}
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
.csparam supply=\{vdd\}
.control
* Centre the search 0.125 mV off zero, because a matched latch stays
* metastable at a split of exactly zero.
let centre = 0.125e-3
let high = centre + 0.512
let low = centre - 0.512
let step = 0
echo kind split_mv out_start outb_start out_end outb_end > sa_offset.txt
while step < 16
  * range ends, twelve halvings, the flip plus and minus 2 mV
  let kind = 1
  let probe = (low + high) / 2
  if step < 2
    let kind = 0
    let probe = high - step * (high - low)
  end
  if step > 13
    let kind = 2
    let probe = (low + high) / 2 + 2e-3 * (29 - 2 * step)
  end
  let bl_level = supply + probe * (probe lt 0)
  let blb_level = supply - probe * (probe gt 0)
  alter vbl dc = $&bl_level
  alter vblb dc = $&blb_level
  tran 1p 1.2n
  * latch nodes before SAE, outputs at the end
  let before = (time ge 100p) and (time le 190p)
  let out_start = vecmin(v(out) + 10 * (1 - before))
  let outb_start = vecmin(v(outb) + 10 * (1 - before))
  let last = length(time) - 1
  let out_end = v(out)[last]
  let outb_end = v(outb)[last]
  let split_mv = 1000 * probe
  echo $&kind $&split_mv $&out_start $&outb_start $&out_end $&outb_end >> sa_offset.txt
  if kind = 1
    if out_end > outb_end
      let high = probe
    else
      let low = probe
    end
  end
  destroy all
  let step = step + 1
end
.endc
"}
