** mirror bench: 10 uA into the diode, the copy's drain at 1.65 V
xdut ibias out vdd GND fdota
vsup vdd GND dc 3.3
vout out GND dc 1.65
iref vdd ibias dc 10u
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice
.param vdd=3.3
.control
tran 10n 2u
let iout_ua = -i(vout)[length(time) - 1] * 1e6
print iout_ua
.endc

.subckt fdota ibias out vdd vss
*.PININFO ibias:I out:O vdd:B vss:B
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 mult=1 m=1
XM0 out ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=10 nf=2 mult=1 m=1
.ends
.end
