v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Large-signal step, gain -1} -420 -360 0 0 0.5 0.5 {}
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
T {The drives are centred on vcm. Drives at 0 V would put the input common mode near 0.75 V,
where the pair is off at ss and -40 C.} -60 250 0 0 0.25 0.25 {}
C {devices/vsource.sym} -60 180 0 0 {name=vdrivep value="pwl(0 \{vdd/2+0.5\} \{delay\} \{vdd/2+0.5\} \{delay+1n\} \{vdd/2-0.5\} \{delay+window\} \{vdd/2-0.5\} \{delay+window+1n\} \{vdd/2+0.5\})" savecurrent=false}
C {devices/lab_pin.sym} -60 150 0 1 {name=l29 lab=drivep}
C {devices/gnd.sym} -60 210 0 0 {name=l30 lab=GND}
C {devices/vsource.sym} 60 180 0 0 {name=vdriven value="pwl(0 \{vdd/2-0.5\} \{delay\} \{vdd/2-0.5\} \{delay+1n\} \{vdd/2+0.5\} \{delay+window\} \{vdd/2+0.5\} \{delay+window+1n\} \{vdd/2-0.5\})" savecurrent=false}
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
* 30k loads each output with under 17 uA at rest and puts the pole with the pair's 0.15 pF near 70 MHz, above the 27 MHz closed-loop bandwidth
.param rfeed=30k

* Each output must stay within 0.1 % of its final value for the last 150 ns (hold) of its
* window, so that a tail with a time constant of up to 200 ns has less than the band left.
.param delay=5n window=600n hold=150n
.csparam delay=delay
.csparam window=window
.csparam hold=hold

* No DC method of ngspice converges on this block, so the step starts from ngspice's
* transient operating point. Its 2 us run leaves the outputs within 0.2 mV of their settled
* values at the corners tried, a fifth of the settling band.
.option klu

.control
optran 0 0 0 20n 2u 0
let run_end = delay + 2 * window
tran 4n $&run_end

* hold the operating point before the step inside physical bounds
let vout_p = v(outp)[0]
let vout_n = v(outn)[0]
let rail = v(vdd)[0]
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V vdd $&rail V
  quit 1
end

* refuse a state other than the working one, with the outputs at gain -1 from their drives
let cm_error_mv = ((vout_p + vout_n) / 2 - v(vcm)[0]) * 1000
let dm_error_mv = (vout_p - vout_n + v(drivep)[0] - v(driven)[0]) * 1000
if abs(cm_error_mv) gt 300 or abs(dm_error_mv) gt 300
  echo Error: not the working state: output common mode $&cm_error_mv mV from vcm and differential output $&dm_error_mv mV from gain -1
  quit 1
end

* measure each output on each edge
foreach side p n
  foreach edge 1 2
    let start = delay + ($edge - 1) * window
    let stop = start + window
    meas tran initial find v(out$side) at=$&start
    meas tran final find v(out$side) at=$&stop
    meas tran drive_initial find v(drive$side) at=$&start
    meas tran drive_final find v(drive$side) at=$&stop

    * check the swing against gain -1
    let swing = final - initial
    let expected = drive_initial - drive_final
    if swing / expected lt 0.9 or swing / expected gt 1.1
      echo Error: out$side moved $&swing V against $&expected V at gain -1 on edge $edge
      quit 1
    end
    if expected gt 0
      set direction = rise
    else
      set direction = fall
    end

    * time the 20 and 80 % crossings
    * A failed measure leaves its vector untouched, so each is set to -1 first.
    let time20 = -1
    let time80 = -1
    let level20 = initial + 0.2 * swing
    let level80 = initial + 0.8 * swing
    meas tran time20 when v(out$side)=$&level20 $direction=1 from=$&start to=$&stop
    meas tran time80 when v(out$side)=$&level80 $direction=1 from=$&start to=$&stop
    if time20 le start or time80 le time20
      echo Error: no 20 to 80 % $direction of out$side on edge $edge
      quit 1
    end
    let rate_$direction$side = 0.6 * abs(swing) / (time80 - time20) / 1e6

    * find the last entry into 0.1 % of the swing, at the window's end if there is none
    let deviation = abs(v(out$side) - final)
    let band = 0.001 * abs(swing)
    let settled = stop
    meas tran settled when deviation=$&band fall=last from=$&start to=$&stop
    if settled gt stop - hold
      let inside_ns = (stop - settled) * 1e9
      echo Error: out$side is within 0.1 % of its final value for only the last $&inside_ns ns of its window on edge $edge
      quit 1
    end
    let settle_$direction$side = (settled - start) * 1e9
  end
end

* keep the slower output of each direction
let slew_rise_vus = rate_risep
if rate_risen lt slew_rise_vus
  let slew_rise_vus = rate_risen
end
let slew_fall_vus = rate_fallp
if rate_falln lt slew_fall_vus
  let slew_fall_vus = rate_falln
end
let settle_rise_ns = settle_risep
if settle_risen gt settle_rise_ns
  let settle_rise_ns = settle_risen
end
let settle_fall_ns = settle_fallp
if settle_falln gt settle_fall_ns
  let settle_fall_ns = settle_falln
end

* keep the slower direction
let slew_vus = slew_rise_vus
if slew_fall_vus lt slew_vus
  let slew_vus = slew_fall_vus
end
print slew_vus slew_rise_vus slew_fall_vus settle_rise_ns settle_fall_ns
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
