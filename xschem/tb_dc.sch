v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point, feedback factor 1} -420 -260 0 0 0.5 0.5 {}
C {fdota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=outp}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=cm}
C {devices/lab_pin.sym} -100 70 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 100 40 0 1 {name=l8 lab=cm}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l9 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l10 lab=GND}
C {devices/capa.sym} 260 100 0 0 {name=C1 m=1 value=\{cload\}}
C {devices/lab_pin.sym} 260 70 0 1 {name=l11 lab=outp}
C {devices/gnd.sym} 260 130 0 0 {name=l12 lab=GND}
C {devices/capa.sym} 380 100 0 0 {name=C2 m=1 value=\{cload\}}
C {devices/lab_pin.sym} 380 70 0 1 {name=l13 lab=outn}
C {devices/gnd.sym} 380 130 0 0 {name=l14 lab=GND}
C {devices/vsource.sym} -420 180 0 0 {name=vsup value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} -420 150 0 1 {name=l15 lab=vdd}
C {devices/gnd.sym} -420 210 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} -300 180 0 0 {name=vcm value="dc \{vdd/2\}" savecurrent=false}
C {devices/lab_pin.sym} -300 150 0 1 {name=l17 lab=vcm}
C {devices/gnd.sym} -300 210 0 0 {name=l18 lab=GND}
C {devices/isource.sym} -180 180 0 0 {name=iref value="dc \{iref\}"}
C {devices/lab_pin.sym} -180 150 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -180 210 0 1 {name=l20 lab=ibias}
C {devices/code.sym} -420 320 0 0 {name=MODELS
only_toplevel=true
format="tcleval(@value )"
value="* typical corner, the tt section of sky130.lib.spice
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $::SKYWATER_MODELS/continuous/parameters_fet_tt.spice
.include $::SKYWATER_MODELS/continuous/parameters_res_nom.spice
.include $::SKYWATER_MODELS/continuous/parameters_cap_nom.spice
.include $::SKYWATER_MODELS/continuous/models_global.spice
.include $::SKYWATER_MODELS/continuous/models_fet.spice
.include $::SKYWATER_MODELS/continuous/models_bjt.spice
.include $::SKYWATER_MODELS/continuous/models_diodes.spice
.include $::SKYWATER_MODELS/continuous/models_resistors.spice
.include $::SKYWATER_MODELS/continuous/models_capacitors.spice
.include $::SKYWATER_MODELS/corners/tt.spice
.include $::SKYWATER_MODELS/corners/tt/specialized_cells.spice
.include $::SKYWATER_MODELS/rescap/res_typical__cap_typical.spice
.include $::SKYWATER_MODELS/rescap/res_typical__cap_typical__lin.spice
"}
C {devices/code_shown.sym} -100 320 0 0 {name=CONTROL
only_toplevel=true
value=".param vdd=3.3

* No DC method of ngspice converges on this block, because the start-up branch removes
* the all-off solution that gmin and source stepping follow. ngspice then falls back to
* its transient operating point, whose node voltages are good but whose source currents
* are not. The figures are therefore read at the end of a short transient that starts
* from that operating point, 3 us of power-on from the all-zero state, and checks that
* the block has settled.
.option klu

.control
optran 0 0 0 20n 3u 0
tran 20n 2u

* take the settled values at the end of the run
meas tran idd_early avg i(vsup) from=1u to=1.5u
meas tran idd_late avg i(vsup) from=1.5u to=2u
meas tran vout_p find v(outp) at=2u
meas tran vout_n find v(outn) at=2u
meas tran rail find v(vdd) at=2u
meas tran vref find v(vcm) at=2u
let idd_ua = -idd_late * 1e6
let drift_ua = abs(idd_late - idd_early) * 1e6
if drift_ua gt 0.1
  echo Error: not settled: the supply current moved $&drift_ua uA over the last 1 us
  quit 1
end

* hold the operating point inside physical bounds
let cm_error_mv = ((vout_p + vout_n) / 2 - vref) * 1000
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail or idd_ua le 0
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V vdd $&rail V idd $&idd_ua uA
  quit 1
end

* refuse a state other than the working one, such as the all-off state with both outputs near 0 V
let dm_mv = (vout_p - vout_n) * 1000
if abs(cm_error_mv) gt 300 or abs(dm_mv) gt 300
  echo Error: not the working state: output common mode $&cm_error_mv mV from vcm and outputs $&dm_mv mV apart
  quit 1
end
print idd_ua cm_error_mv
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
