# Limits of heavy, fdota sized for 5 pF on each output
# The 85 corners and the rows are fdota's, copied from signoff/fdota.limits.toml.
# Only gbw (at least 10 MHz) and slew (at least 5 V/us) differ from fdota's.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_2v97_m40"
process = "tt"
vdd = 2.97
temp = -40

[[corner]]
name = "tt_2v97_27"
process = "tt"
vdd = 2.97
temp = 27

[[corner]]
name = "tt_2v97_125"
process = "tt"
vdd = 2.97
temp = 125

[[corner]]
name = "tt_3v30_m40"
process = "tt"
vdd = 3.3
temp = -40

[[corner]]
name = "tt_3v30_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "tt_3v30_125"
process = "tt"
vdd = 3.3
temp = 125

[[corner]]
name = "tt_3v63_m40"
process = "tt"
vdd = 3.63
temp = -40

[[corner]]
name = "tt_3v63_27"
process = "tt"
vdd = 3.63
temp = 27

[[corner]]
name = "tt_3v63_125"
process = "tt"
vdd = 3.63
temp = 125

[[corner]]
name = "ss_2v97_m40"
process = "ss"
vdd = 2.97
temp = -40

[[corner]]
name = "ss_2v97_27"
process = "ss"
vdd = 2.97
temp = 27

[[corner]]
name = "ss_2v97_125"
process = "ss"
vdd = 2.97
temp = 125

[[corner]]
name = "ss_3v30_m40"
process = "ss"
vdd = 3.3
temp = -40

[[corner]]
name = "ss_3v30_27"
process = "ss"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v30_125"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ss_3v63_m40"
process = "ss"
vdd = 3.63
temp = -40

[[corner]]
name = "ss_3v63_27"
process = "ss"
vdd = 3.63
temp = 27

[[corner]]
name = "ss_3v63_125"
process = "ss"
vdd = 3.63
temp = 125

[[corner]]
name = "ff_2v97_m40"
process = "ff"
vdd = 2.97
temp = -40

[[corner]]
name = "ff_2v97_27"
process = "ff"
vdd = 2.97
temp = 27

[[corner]]
name = "ff_2v97_125"
process = "ff"
vdd = 2.97
temp = 125

[[corner]]
name = "ff_3v30_m40"
process = "ff"
vdd = 3.3
temp = -40

[[corner]]
name = "ff_3v30_27"
process = "ff"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_3v30_125"
process = "ff"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_3v63_m40"
process = "ff"
vdd = 3.63
temp = -40

[[corner]]
name = "ff_3v63_27"
process = "ff"
vdd = 3.63
temp = 27

[[corner]]
name = "ff_3v63_125"
process = "ff"
vdd = 3.63
temp = 125

[[corner]]
name = "sf_2v97_m40"
process = "sf"
vdd = 2.97
temp = -40

[[corner]]
name = "sf_2v97_27"
process = "sf"
vdd = 2.97
temp = 27

[[corner]]
name = "sf_2v97_125"
process = "sf"
vdd = 2.97
temp = 125

[[corner]]
name = "sf_3v30_m40"
process = "sf"
vdd = 3.3
temp = -40

[[corner]]
name = "sf_3v30_27"
process = "sf"
vdd = 3.3
temp = 27

[[corner]]
name = "sf_3v30_125"
process = "sf"
vdd = 3.3
temp = 125

[[corner]]
name = "sf_3v63_m40"
process = "sf"
vdd = 3.63
temp = -40

[[corner]]
name = "sf_3v63_27"
process = "sf"
vdd = 3.63
temp = 27

[[corner]]
name = "sf_3v63_125"
process = "sf"
vdd = 3.63
temp = 125

[[corner]]
name = "fs_2v97_m40"
process = "fs"
vdd = 2.97
temp = -40

[[corner]]
name = "fs_2v97_27"
process = "fs"
vdd = 2.97
temp = 27

[[corner]]
name = "fs_2v97_125"
process = "fs"
vdd = 2.97
temp = 125

[[corner]]
name = "fs_3v30_m40"
process = "fs"
vdd = 3.3
temp = -40

[[corner]]
name = "fs_3v30_27"
process = "fs"
vdd = 3.3
temp = 27

[[corner]]
name = "fs_3v30_125"
process = "fs"
vdd = 3.3
temp = 125

[[corner]]
name = "fs_3v63_m40"
process = "fs"
vdd = 3.63
temp = -40

[[corner]]
name = "fs_3v63_27"
process = "fs"
vdd = 3.63
temp = 27

[[corner]]
name = "fs_3v63_125"
process = "fs"
vdd = 3.63
temp = 125

[[corner]]
name = "tt_2v97_m40_rclow"
process = "tt"
vdd = 2.97
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "tt_2v97_m40_rchigh"
process = "tt"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_2v97_125_rclow"
process = "tt"
vdd = 2.97
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "tt_2v97_125_rchigh"
process = "tt"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "tt_3v63_m40_rclow"
process = "tt"
vdd = 3.63
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "tt_3v63_m40_rchigh"
process = "tt"
vdd = 3.63
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "tt_3v63_125_rclow"
process = "tt"
vdd = 3.63
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "tt_3v63_125_rchigh"
process = "tt"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ss_2v97_m40_rclow"
process = "ss"
vdd = 2.97
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_2v97_m40_rchigh"
process = "ss"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_2v97_125_rclow"
process = "ss"
vdd = 2.97
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_2v97_125_rchigh"
process = "ss"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ss_3v63_m40_rclow"
process = "ss"
vdd = 3.63
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_3v63_m40_rchigh"
process = "ss"
vdd = 3.63
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_3v63_125_rclow"
process = "ss"
vdd = 3.63
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ss_3v63_125_rchigh"
process = "ss"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_2v97_m40_rclow"
process = "ff"
vdd = 2.97
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_2v97_m40_rchigh"
process = "ff"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_2v97_125_rclow"
process = "ff"
vdd = 2.97
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_2v97_125_rchigh"
process = "ff"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_3v63_m40_rclow"
process = "ff"
vdd = 3.63
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_3v63_m40_rchigh"
process = "ff"
vdd = 3.63
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_3v63_125_rclow"
process = "ff"
vdd = 3.63
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "ff_3v63_125_rchigh"
process = "ff"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "sf_2v97_m40_rclow"
process = "sf"
vdd = 2.97
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_2v97_m40_rchigh"
process = "sf"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_2v97_125_rclow"
process = "sf"
vdd = 2.97
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "sf_2v97_125_rchigh"
process = "sf"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "sf_3v63_m40_rclow"
process = "sf"
vdd = 3.63
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "sf_3v63_m40_rchigh"
process = "sf"
vdd = 3.63
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "sf_3v63_125_rclow"
process = "sf"
vdd = 3.63
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "sf_3v63_125_rchigh"
process = "sf"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fs_2v97_m40_rclow"
process = "fs"
vdd = 2.97
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fs_2v97_m40_rchigh"
process = "fs"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_2v97_125_rclow"
process = "fs"
vdd = 2.97
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "fs_2v97_125_rchigh"
process = "fs"
vdd = 2.97
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fs_3v63_m40_rclow"
process = "fs"
vdd = 3.63
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "fs_3v63_m40_rchigh"
process = "fs"
vdd = 3.63
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_3v63_125_rclow"
process = "fs"
vdd = 3.63
temp = 125
res = "low"
cap = "low"

[[corner]]
name = "fs_3v63_125_rchigh"
process = "fs"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

# Binding rows

[[spec]]
name = "dc_gain"
figure = "diffloop.gain_db"
min = 80
unit = "dB"
about = "differential loop gain at 1 Hz with the outputs fed back to the inputs (feedback factor 1), so the open-loop DC gain"

[[spec]]
name = "gbw"
figure = "diffloop.gbw_mhz"
min = 10
unit = "MHz"
about = "frequency at which the differential loop gain with feedback factor 1 falls to 0 dB"

[[spec]]
name = "pm"
figure = "diffloop.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the differential loop with feedback factor 1, from an AC loop-gain probe"

[[spec]]
name = "cmfb_pm"
figure = "cmloop.pm_deg"
min = 45
unit = "deg"
about = "phase margin of the common-mode feedback loop, probed with no differential drive"

[[spec]]
name = "slew"
figure = "step.slew_vus"
min = 5
unit = "V/us"
about = "smallest single-ended output slew rate over both outputs and both edges, 20 to 80 percent, of a 2 V differential step in the gain -1 circuit"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 400
unit = "uA"
about = "total current drawn from the vdd source at the operating point, reference current included"

[[spec]]
name = "cm_step"
figure = "cmstep.error_mv"
max = 20
unit = "mV"
about = "largest distance of the output common mode from vcm, from 1 us after a 200 mV step of the input common mode to the end of the run; it catches a CMFB of the wrong sense"

[[spec]]
name = "startup"
figure = "startup.error_mv"
max = 20
unit = "mV"
about = "largest distance of the output common mode from vcm over the last 2 us of a 30 us run in which vdd, vcm and the reference current ramp up from zero in 10 us, with no initial conditions or nodesets"

# Stretch rows

[[spec]]
name = "dc_gain_stretch"
figure = "diffloop.gain_db"
min = 90
unit = "dB"
stretch = true

[[spec]]
name = "psrr"
figure = "rejection.psrr_1k_db"
min = 70
unit = "dB"
stretch = true
about = "input-referred rejection of a vdd ripple at 1 kHz, from the worse of the two single-ended outputs of the feedback-factor-1 circuit"

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true
about = "input-referred differential offset over fixed-seed mismatch samples"

[[spec]]
name = "swing"
figure = "swing.vpp"
min = 4
unit = "V"
stretch = true
about = "peak-to-peak differential output over which the small-signal gain of the gain -1 circuit stays within 1 percent of its value at zero output"

[[spec]]
name = "area"
figure = "fdota.area_um2"
max = 50000
unit = "um2"
stretch = true
