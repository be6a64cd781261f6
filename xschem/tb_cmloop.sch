v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode loop gain, inputs held at vcm} -420 -360 0 0 0.5 0.5 {}
C {fdota.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} -100 -40 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} -100 0 0 0 {name=l3 lab=vcm}
C {devices/lab_pin.sym} -100 40 0 0 {name=l4 lab=cmin}
C {devices/lab_pin.sym} -100 70 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 100 -50 0 1 {name=l6 lab=outp}
C {devices/lab_pin.sym} 100 -20 0 1 {name=l7 lab=outn}
C {devices/lab_pin.sym} 100 40 0 1 {name=l8 lab=cmsense}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l9 lab=vdd}
C {devices/gnd.sym} 0 120 0 0 {name=l10 lab=GND}
T {differential feedback only} -420 -320 0 0 0.3 0.3 {}
C {devices/vcvs.sym} -380 -200 0 0 {name=einp value=0.5}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l29 lab=inp}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l30 lab=vcm}
C {devices/lab_pin.sym} -420 -220 0 0 {name=l31 lab=outn}
C {devices/lab_pin.sym} -420 -180 0 0 {name=l32 lab=outp}
C {devices/vcvs.sym} -200 -200 0 0 {name=einn value=0.5}
C {devices/lab_pin.sym} -200 -230 0 1 {name=l33 lab=inn}
C {devices/lab_pin.sym} -200 -170 0 1 {name=l34 lab=vcm}
C {devices/lab_pin.sym} -240 -220 0 0 {name=l35 lab=outp}
C {devices/lab_pin.sym} -240 -180 0 0 {name=l36 lab=outn}
T {probe: cmsense to cmin} 240 -320 0 0 0.3 0.3 {}
C {devices/vsource.sym} 260 -220 0 0 {name=vpr value="dc 0 ac 1" savecurrent=false}
C {devices/lab_pin.sym} 260 -250 0 1 {name=l21 lab=cmin}
C {devices/lab_pin.sym} 260 -190 0 1 {name=l22 lab=cmsense}
C {devices/isource.sym} 380 -220 0 0 {name=iin value="dc 0 ac 0"}
C {devices/gnd.sym} 380 -250 2 0 {name=l23 lab=GND}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l24 lab=cmsense}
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

* Each analysis takes ngspice's transient operating point, as tb_diffloop does. Its steps are
* 100 ns over 8 us. Shorter runs (20 ns over 2 us, 100 ns over 4 us) ran for minutes without
* finishing at some corners of the extracted block under the sign-off run's settings, and
* 100 ns over 8 us finished at all 85 corners of the extracted block of commit 04d943c and of the
* block planned after it, in under 4 s each. It leaves the charging current of its last step in
* the branch currents, so the supply current serves only as a sign check. The AC analysis keeps
* its operating point (keepopinfo), which saves the bench a separate op analysis.
.option klu keepopinfo

.control
optran 0 0 0 100n 8u 0

* voltage injection
ac dec 10 1 1g
set voltage_run = $curplot
let tv = -v(cmsense) / v(cmin)

* hold the operating point inside physical bounds
setplot previous
let vout_p = v(outp)
let vout_n = v(outn)
let rail = v(vdd)
let idd_ua = -i(vsup) * 1e6
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail or idd_ua le 0
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V vdd $&rail V idd $&idd_ua uA
  quit 1
end

* refuse a state other than the working one
let cm_error_mv = ((vout_p + vout_n) / 2 - v(vcm)) * 1000
let dm_mv = (vout_p - vout_n) * 1000
if abs(cm_error_mv) gt 300 or abs(dm_mv) gt 300
  echo Error: not the working state: output common mode $&cm_error_mv mV from vcm and outputs $&dm_mv mV apart
  quit 1
end

* current injection
alter @vpr[acmag]=0
alter @iin[acmag]=1
ac dec 10 1 1g
let iy = -i(vpr)
let ti = -(iy - 1) / iy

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

* The sweep has 10 points a decade. meas interpolates linearly in frequency, which puts the
* crossing 0.5 % high at that spacing, so the crossing is interpolated here in log frequency.
let k = 0
while tdb[k + 1] gt 0
  let k = k + 1
end
let lf = log10(real(frequency))
let x = tdb[k] / (tdb[k] - tdb[k + 1])
let gain_db = tdb[0]
let ugf_mhz = 10^(lf[k] + x * (lf[k + 1] - lf[k])) / 1e6
let pm_deg = 180 + tph[k] + x * (tph[k + 1] - tph[k])
print gain_db ugf_mhz pm_deg
.endc
"}
C {devices/code_shown.sym} 240 200 0 0 {name=PLAN
only_toplevel=true
value="* load and reference current, set by nunsize emit from the testbench lines of build/plan/fdota.sizes
.param cload=2p iref=10u"}
