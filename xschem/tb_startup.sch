v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up from zero, feedback factor 1} -420 -260 0 0 0.5 0.5 {}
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
C {devices/vsource.sym} -420 180 0 0 {name=vsup value="pwl(0 0 \{ramp\} \{vdd\})" savecurrent=false}
C {devices/lab_pin.sym} -420 150 0 1 {name=l15 lab=vdd}
C {devices/gnd.sym} -420 210 0 0 {name=l16 lab=GND}
C {devices/vsource.sym} -300 180 0 0 {name=vcm value="pwl(0 0 \{ramp\} \{vdd/2\})" savecurrent=false}
C {devices/lab_pin.sym} -300 150 0 1 {name=l17 lab=vcm}
C {devices/gnd.sym} -300 210 0 0 {name=l18 lab=GND}
C {devices/isource.sym} -180 180 0 0 {name=iref value="pwl(0 0 \{ramp\} \{iref\})"}
C {devices/lab_pin.sym} -180 150 0 1 {name=l19 lab=refsupply}
C {devices/ammeter.sym} -180 100 0 0 {name=vrefmeter savecurrent=false}
C {devices/lab_pin.sym} -180 70 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -180 130 0 1 {name=l22 lab=refsupply}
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

* vdd, vcm and the reference current ramp up from zero over ramp. The error counts over the
* last window of the run.
.param ramp=10u stop=30u window=2u
.csparam ramp=ramp
.csparam stop=stop
.csparam window=window
.csparam vdd_final=vdd
.csparam iref_final=iref

* The run starts from the operating point with every source at zero, which is the all-zero
* solution, and takes no transient operating point, so that the block must power up by itself.
.option klu

.control
tran 50n $&stop

* Each check sets its flag to 1 before it is computed, so that a check whose expression
* fails refuses the run instead of passing it.

* refuse a run in which nothing moved
let still = 1
let still = vecmax(abs(v(vdd))) + vecmax(abs(v(vcm))) + vecmax(abs(v(outp))) + vecmax(abs(v(outn))) lt 1m
if still
  echo Error: the run never leaves zero: no source or output moves 1 mV from 0 V
  quit 1
end

* refuse sources that had not reached their final values at the end of the ramp
meas tran vdd_at_ramp find v(vdd) at=$&ramp
meas tran vcm_at_ramp find v(vcm) at=$&ramp
meas tran iref_at_ramp find i(vrefmeter) at=$&ramp
let late = 1
let late = abs(vdd_at_ramp / vdd_final - 1) gt 1m or abs(2 * vcm_at_ramp / vdd_final - 1) gt 1m or abs(iref_at_ramp / iref_final - 1) gt 1m
if late
  let iref_ua = iref_at_ramp * 1e6
  echo Error: the sources had not reached their final values at the end of the ramp: vdd $&vdd_at_ramp V vcm $&vcm_at_ramp V iref $&iref_ua uA
  quit 1
end

* refuse outputs outside the rails over the window
* Outputs near 0 V are the all-off state, which is reported as its error and not refused:
* a refused run gives sign-off no value, so a block that does not start would go uncaught.
let from = stop - window
meas tran high_p max v(outp) from=$&from to=$&stop
meas tran high_n max v(outn) from=$&from to=$&stop
meas tran low_p min v(outp) from=$&from to=$&stop
meas tran low_n min v(outn) from=$&from to=$&stop
let outside = 1
let outside = high_p gt vdd_final + 10m or high_n gt vdd_final + 10m or low_p lt -10m or low_n lt -10m
if outside
  echo Error: outputs outside the rails: outp $&low_p to $&high_p V outn $&low_n to $&high_n V vdd $&vdd_final V
  quit 1
end

* take the largest distance of the output common mode from vcm over the window
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
meas tran high max vocm from=$&from to=$&stop
meas tran low min vocm from=$&from to=$&stop
let error_mv = 1000 * abs(high)
if abs(low) gt abs(high)
  let error_mv = 1000 * abs(low)
end

* read the settled supply current and outputs at the end of the run
let vodm = v(outp) - v(outn)
meas tran idd avg i(vsup) from=$&from to=$&stop
meas tran cm_end find vocm at=$&stop
meas tran dm_end find vodm at=$&stop
let idd_ua = -idd * 1e6
let cm_error_mv = cm_end * 1000
let dm_mv = dm_end * 1000

* time the output common mode from the last point more than 20 mV from vcm
let away = abs(vocm) gt 20m
let points = length(time)
let index = vector(points)
let last = vecmax(away * index)
if away[points - 1] gt 0
  echo Note: no settling time because the output common mode ends more than 20 mV from vcm
else
  let settle_us = 0
  if last gt 0 or away[0] gt 0
    let before = abs(vocm[last]) - 20m
    let after = abs(vocm[last + 1]) - 20m
    let settle_us = (time[last] + before * (time[last + 1] - time[last]) / (before - after)) * 1e6
  end
  print settle_us
end
print error_mv cm_error_mv dm_mv idd_ua
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
