fdota common-mode loop gain through an inductor break
.include corner.spice
.include fdota.spice

xdut inp inn outp outn vcm ibias cmsense cmin vdd 0 fdota

* differential feedback only, as in the bench
einp inp vcm outn outp 0.5
einn inn vcm outp outn 0.5

* loop broken for AC between cmsense and cmin, driven through 1 F
lbr cmsense cmin 1g
cdr cmin drive 1
vdr drive 0 dc 0 ac 1

* The inductor hides the gate of the error amplifier from cmsense, while the probe of the bench
* keeps it. A second fdota, biased like the first, puts its own cmin gate back on cmsense.
xload vcm vcm loadp loadn vcm loadbias loadsense cmsense vdd 0 fdota
iload vdd loadbias dc 10u
cl3 loadp 0 2p
cl4 loadn 0 2p

* load and supplies as in the bench
cl1 outp 0 2p
cl2 outn 0 2p
vsup vdd 0 dc {vdd}
vcm vcm 0 dc {vdd/2}
iref vdd ibias dc 10u

.control
* The deck keeps ngspice's gmin stepping, because a transient operating point starts the
* 1 F capacitor uncharged and settles away from the DC solution.
op

* hold the operating point to the working state
let vout_p = v(outp)
let vout_n = v(outn)
let rail = v(vdd)
let cm_error_mv = ((vout_p + vout_n) / 2 - v(vcm)) * 1000
let dm_mv = (vout_p - vout_n) * 1000
let load_mv = ((v(loadp) + v(loadn)) / 2 - v(vcm)) * 1000
let break_mv = abs(v(cmin) - v(cmsense)) * 1000
if vout_p le 0 or vout_p ge rail or vout_n le 0 or vout_n ge rail
  echo Error: operating point out of bounds: outp $&vout_p V outn $&vout_n V
  quit 1
end
if abs(cm_error_mv) gt 300 or abs(dm_mv) gt 300 or abs(load_mv) gt 300 or break_mv gt 1
  echo Error: not the working state: common mode $&cm_error_mv mV, outputs $&dm_mv mV apart, load $&load_mv mV, break $&break_mv mV
  quit 1
end
print cm_error_mv

* loop gain read across the break
ac dec 100 1 1g
let t = -v(cmsense) / v(cmin)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac crossing_hz when tdb=0 fall=1
meas ac crossing_phase find tph when tdb=0 fall=1
let gain_db = tdb[0]
let ugf_mhz = crossing_hz / 1e6
let pm_deg = 180 + crossing_phase
print gain_db ugf_mhz pm_deg
.endc

.end
