* made-up sample deck in the form that signoff sim writes for the mismatch bench
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.include KIT/continuous/parameters_fet_tt.spice
.include KIT/continuous/models_global.spice
.include KIT/continuous/models_fet.spice
.include KIT/corners/tt.spice
.option seed=1
.temp 27
.param vdd=2.7
.include cells.spice
.control
op
print gain_pct
.endc
.param MC_MM_SWITCH=1
.param mismatch_factor=1
.end
