* ----------------------------------------------------------------------------
* ideal_latch.spice : behavioural latch for the latch_hold measures
* ----------------------------------------------------------------------------

* state follows a falling output while SAE is high, or always when gated = 0;
* DOUT swings to level * VDD through rise_ohm or fall_ohm; with through = 1,
* DOUT alone follows a falling output while SAE is low
.subckt dout_latch OUT OUTB SAE DOUT VDD VSS gated=1 level=1 rise_ohm=7.2k fall_ohm=7.2k through=0
Cstate state VSS 1f
Bstate VSS state I = ((v(SAE) > v(VDD) / 2 || gated < 0.5) && v(OUTB) < v(VDD) / 2) ? 1e-3 * (v(VDD) - v(state))
+ : (((v(SAE) > v(VDD) / 2 || gated < 0.5) && v(OUT) < v(VDD) / 2) ? -1e-3 * v(state) : 0)
Btarget target VSS V = (through > 0.5 && v(SAE) < v(VDD) / 2 && v(OUTB) < v(VDD) / 2) ? level * v(VDD)
+ : ((through > 0.5 && v(SAE) < v(VDD) / 2 && v(OUT) < v(VDD) / 2) ? 0 : level * v(state))
Bdrive VSS DOUT I = (v(target) - v(DOUT)) / (v(target) > v(DOUT) ? rise_ohm : fall_ohm)
.ends
