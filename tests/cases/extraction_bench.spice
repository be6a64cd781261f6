** bench with the tt models that xschem writes, for the corner header tests
xdut a b fdota
vsup vdd 0 dc {vdd}
**** begin user architecture code
* typical corner
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.param vdd=3.3
.control
op
.endc
**** end user architecture code
.end
