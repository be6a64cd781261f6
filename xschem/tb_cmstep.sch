v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode step, gain -1} -420 -360 0 0 0.5 0.5 {}
C {fdota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=cm}
C {devices/lab_pin.sym} -100 70 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 100 40 0 1 {name=l8 lab=cm}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l9 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l10 lab=GND}
T {outp side} 240 -320 0 0 0.3 0.3 {}
C {devices/res.sym} 260 -220 0 0 {name=Rfeedp value=\{rfeed\} m=1}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l21 lab=outp}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l22 lab=inn}
C {devices/res.sym} 380 -220 0 0 {name=Rdrivep value=\{rfeed\} m=1}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l23 lab=inn}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l24 lab=drivep}
T {outn side} 520 -320 0 0 0.3 0.3 {}
C {devices/res.sym} 540 -220 0 0 {name=Rfeedn value=\{rfeed\} m=1}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l26 lab=inp}
C {devices/res.sym} 660 -220 0 0 {name=Rdriven value=\{rfeed\} m=1}
C {devices/lab_pin.sym} 660 -250 0 1 {name=l27 lab=inp}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l28 lab=driven}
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
T {Both drives rest on vcm and step together, so there is no differential drive.
Drives at 0 V would put the input common mode near 0.75 V, where the pair is off at ss and -40 C.} -60 250 0 0 0.25 0.25 {}
C {devices/vsource.sym} -60 180 0 0 {name=vdrivep value="pwl(0 \{vdd/2\} \{delay\} \{vdd/2\} \{delay+1n\} \{vdd/2+step\} \{delay+window\} \{vdd/2+step\} \{delay+window+1n\} \{vdd/2\} \{delay+2*window\} \{vdd/2\} \{delay+2*window+1n\} \{vdd/2-step\} \{delay+3*window\} \{vdd/2-step\} \{delay+3*window+1n\} \{vdd/2\})" savecurrent=false}
C {devices/lab_pin.sym} -60 150 0 1 {name=l29 lab=drivep}
C {devices/gnd.sym} -60 210 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} 60 180 0 0 {name=vdriven value="pwl(0 \{vdd/2\} \{delay\} \{vdd/2\} \{delay+1n\} \{vdd/2+step\} \{delay+window\} \{vdd/2+step\} \{delay+window+1n\} \{vdd/2\} \{delay+2*window\} \{vdd/2\} \{delay+2*window+1n\} \{vdd/2-step\} \{delay+3*window\} \{vdd/2-step\} \{delay+3*window+1n\} \{vdd/2\})" savecurrent=false}
C {devices/lab_pin.sym} 60 150 0 1 {name=l31 lab=driven}
C {devices/gnd.sym} 60 210 0 0 {name=l32 lab=GND}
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
.param rfeed=30k

* Both drives move by step at the start of each window: up from vcm, back to vcm, down
* from vcm (the fall that brings the tail nearest triode at ss and -40 C) and back to vcm.
* The error counts from settle after each step to the end of its window.
.param delay=5n window=1.5u settle=1u step=0.2
.csparam delay=delay
.csparam window=window
.csparam settle=settle

* No DC method of ngspice converges on this block, so the run starts from ngspice's
* transient operating point, as tb_step does.
.option klu

.control
optran 0 0 0 20n 2u 0
let run_end = delay + 4 * window
tran 4n $&run_end

* hold the operating point before the first step inside physical bounds
let vout_p = v(outp)[0]
let vout_n = v(outn)[0]
let rail = v(vdd)[0]
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V vdd $&rail V
  quit 1
end

* refuse outputs that have latched apart
* An output common mode far from vcm is not refused, because that distance is the figure:
* a refused run gives sign-off no value, so a CMFB of the wrong sense would go uncaught.
let dm_mv = (vout_p - vout_n) * 1000
if abs(dm_mv) gt 300
  echo Error: not the working state: outputs $&dm_mv mV apart
  quit 1
end

* measure the output common mode on each edge
let vocm = (v(outp) + v(outn)) / 2 - v(vcm)
let error_mv = 0
foreach edge 1 2 3 4
  let start = delay + ($edge - 1) * window
  let stop = start + window
  let from = start + settle
  meas tran before find vocm at=$&start
  meas tran final find vocm at=$&stop

  * take the largest distance from vcm after the settling time
  meas tran high max vocm from=$&from to=$&stop
  meas tran low min vocm from=$&from to=$&stop
  let distance = 1000 * abs(high)
  if abs(low) gt abs(high)
    let distance = 1000 * abs(low)
  end
  let error\{$edge\}_mv = distance
  if distance gt error_mv
    let error_mv = distance
  end

  * find the kick, the largest move from the level before the step
  meas tran peak_high max vocm from=$&start to=$&from
  meas tran peak_low min vocm from=$&start to=$&from
  meas tran at_high max_at vocm from=$&start to=$&from
  meas tran at_low min_at vocm from=$&start to=$&from
  let peak = peak_high
  let peak_at = at_high
  if before - peak_low gt peak_high - before
    let peak = peak_low
    let peak_at = at_low
  end
  let kick\{$edge\}_mv = 1000 * (peak - before)

  * time the kick's decay to 1/e of its distance from the final level
  * An edge whose decay cannot be timed prints no time constant, and says why, in place of an
  * Error line, so that its run still gives the error figures (a CMFB of the wrong sense holds
  * the outputs still at a rail). meas when returned times before its from= point here on
  * coarse time steps, so the crossing is found by walking the points after the peak.
  if peak eq final
    echo Note: edge $edge prints no time constant because its kick does not decay
  else
    let decay = (vocm - final) / (peak - final)
    let points = length(time)
    let k = floor(points - mean(time ge peak_at) * points + 0.5)
    while decay[k] gt 0.367879 and time[k] lt stop
      let k = k + 1
    end
    if decay[k] gt 0.367879
      echo Note: edge $edge prints no time constant because its kick does not decay to 1/e
    else
      let decayed = time[k - 1] + (decay[k - 1] - 0.367879) * (time[k] - time[k - 1]) / (decay[k - 1] - decay[k])
      let tau\{$edge\}_ns = (decayed - peak_at) * 1e9
      print tau\{$edge\}_ns
    end
  end
end
print error_mv error1_mv error2_mv error3_mv error4_mv kick1_mv kick2_mv kick3_mv kick4_mv
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
