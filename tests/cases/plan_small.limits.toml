# fdota limits with the typical corner and six worst corners, for the plan tests
# The corner and row blocks are copied from signoff/fdota.limits.toml.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_3v30_27"
process = "tt"
vdd = 3.3
temp = 27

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
name = "sf_3v63_125_rchigh"
process = "sf"
vdd = 3.63
temp = 125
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
name = "fs_2v97_m40_rchigh"
process = "fs"
vdd = 2.97
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "fs_3v63_125_rchigh"
process = "fs"
vdd = 3.63
temp = 125
res = "high"
cap = "high"

[[spec]]
name = "supply_current"
figure = "dc.idd_ua"
max = 400
unit = "uA"
about = "total current drawn from the vdd source at the operating point, reference current included"

[[spec]]
name = "dc_gain"
figure = "diffloop.gain_db"
min = 80
unit = "dB"
about = "differential loop gain at 1 Hz with the outputs fed back to the inputs (feedback factor 1), so the open-loop DC gain"

[[spec]]
name = "gbw"
figure = "diffloop.gbw_mhz"
min = 20
unit = "MHz"
about = "frequency at which the differential loop gain with feedback factor 1 falls to 0 dB"

[[spec]]
name = "pm"
figure = "diffloop.pm_deg"
min = 55
unit = "deg"
about = "phase margin of the differential loop with feedback factor 1, from an AC loop-gain probe"

[[spec]]
name = "slew"
figure = "step.slew_vus"
min = 10
unit = "V/us"
about = "smallest single-ended output slew rate over both outputs and both edges, 20 to 80 percent, of a 2 V differential step in the gain -1 circuit"

[[spec]]
name = "dc_gain_stretch"
figure = "diffloop.gain_db"
min = 90
unit = "dB"
stretch = true

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 2
unit = "mV"
samples = 30
statistic = "sigma"
stretch = true
about = "input-referred differential offset over fixed-seed mismatch samples"
