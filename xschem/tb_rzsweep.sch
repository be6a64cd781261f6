v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential loop gain against Rz, feedback factor 1} -420 -360 0 0 0.5 0.5 {}
C {fdota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l1 lab=fbp}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=fbn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=cm}
C {devices/lab_pin.sym} -100 70 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 100 40 0 1 {name=l8 lab=cm}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l9 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l10 lab=GND}
T {probe: outp to inn} 240 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 260 -220 0 0 {name=vpr1 value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l21 lab=fbn}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l22 lab=outp}
C {devices/isource.sym} 380 -220 0 0 {name=iin1 value="dc 0 ac 0"}
C {devices/gnd.sym} 380 -250 2 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l24 lab=outp}
T {probe: outn to inp} 520 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 540 -220 0 0 {name=vpr2 value="dc 0 ac 1 180" savecurrent=false}
C {devices/lab_pin.sym} 540 -250 0 1 {name=l25 lab=fbp}
C {devices/lab_pin.sym} 540 -190 0 1 {name=l26 lab=outn}
C {devices/isource.sym} 660 -220 0 0 {name=iin2 value="dc 0 ac 0 180"}
C {devices/gnd.sym} 660 -250 2 0 {name=l27 lab=GND}
C {devices/lab_pin.sym} 660 -190 0 1 {name=l28 lab=outn}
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

* Length of XRZA and XRZB in um. The Rz sweep sets it in its copy of the extracted
* block, whose two Rz lines take l=\{rz_length\}, and the run prints it back.
.param rz_length=10.5
.csparam rz_length=\{rz_length\}

* No DC method of ngspice converges on this block, because the start-up branch removes
* the all-off solution that gmin and source stepping follow, and on the extracted netlist
* the failed ladder costs about 10 s an analysis. Each operating point therefore goes
* straight to ngspice's transient operating point, whose node voltages set the AC model.
* Every analysis repeats it, so it runs only 2 us, and each sweep takes 20 points a
* decade. Both keep the figures within 1 % of a 10 us transient and 50 points a decade.
.option klu

.control
optran 0 0 0 20n 2u 0
op

* hold the operating point inside physical bounds
let vout_p = v(outp)
let vout_n = v(outn)
let rail = v(vdd)
let idd_ua = -i(vsup) * 1e6
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail or idd_ua le 0
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V vdd $&rail V idd $&idd_ua uA
  quit 1
end

* refuse a state other than the working one, such as the all-off state with both outputs near 0 V
let cm_error_mv = ((vout_p + vout_n) / 2 - v(vcm)) * 1000
let dm_mv = (vout_p - vout_n) * 1000
if abs(cm_error_mv) gt 300 or abs(dm_mv) gt 300
  echo Error: not the working state: output common mode $&cm_error_mv mV from vcm and outputs $&dm_mv mV apart
  quit 1
end

* voltage injection
ac dec 20 1 1g
set voltage_run = $curplot
let tv = -(v(outp) - v(outn)) / (v(fbn) - v(fbp))

* current injection
alter @vpr1[acmag]=0
alter @vpr2[acmag]=0
alter @iin1[acmag]=1
alter @iin2[acmag]=1
ac dec 20 1 1g
* probe currents toward the inputs, less the differential injection of 2 A
let iy = i(vpr2) - i(vpr1)
let ti = -(iy - 2) / iy

* Tian's loop gain, in Middlebrook's form
let t = (\{$voltage_run\}.tv * ti - 1) / (\{$voltage_run\}.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let tmag = mag(t)
let last = length(t) - 1
if tmag[0] le 1 or tmag[last] ge 1
  echo Error: the loop gain does not cross 0 dB between 1 Hz and 1 GHz
  quit 1
end
let phase_start = tph[0]
if abs(phase_start) ge 90
  echo Error: the loop is not negative feedback at 1 Hz, phase $&phase_start deg
  quit 1
end
meas ac crossing_hz when tdb=0 fall=1
meas ac crossing_phase find tph when tdb=0 fall=1
let gain_db = tdb[0]
let gbw_mhz = crossing_hz / 1e6
let pm_deg = 180 + crossing_phase
print gain_db gbw_mhz pm_deg
print rz_length
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
