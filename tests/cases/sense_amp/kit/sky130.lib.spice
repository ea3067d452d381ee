* ----------------------------------------------------------------------------
* sky130.lib.spice : model library sections, cut down for tests
* ----------------------------------------------------------------------------

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

.lib tt_mm
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=2
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm
