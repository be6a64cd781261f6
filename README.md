# nunsize

nunsize is a sizing tool written in Tcl 8.6. It turns a specification into device sizes for an analog block on SKY130 and hands them to xschem and ngspice 45. Its first block is fdota, which is drawn in Magic and judged by the sign-off command `signoff`. `nunsize char` builds the device tables, `nunsize plan` sizes the block from its spec file and the tables, and `nunsize emit` writes the sizes into the xschem schematic. Every size of fdota comes from the plan.

You run the whole flow on a fresh clone with

    make

and the flow with the unit tests, as CI does, with

    make test

The last line of both is the verdict of the sign-off run. They fail when any step fails or when no verdict was kept, and their last line then says so.

## fdota

fdota is a two-stage fully differential Miller op-amp with resistive-sense continuous-time common-mode feedback (CMFB). It runs from one 3.3 V rail (2.97 to 3.63 V) and drives 2 pF on each output. The first stage is a telescopic cascode with an NMOS input pair, and the second stage is a PMOS common source on each side with an NMOS current sink. Every device is a thick-oxide device of the SKY130 PDK. Every bias is derived from the `ibias` reference current, and a start-up branch pulls the block out of its all-off state at power-up.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 2.97 to 3.63 V |
| vss | supply | ground, and the only net that taps the substrate |
| inp, inn | input | differential input |
| outp, outn | output | differential output, 2 pF load each |
| vcm | input | output common-mode reference at vdd/2, from a source of at most 1 kohm such as a buffer (the testbenches use an ideal source) |
| ibias | input | reference current from the testbench |
| cmsense | output | CMFB sense node |
| cmin | input | input of the CMFB error amplifier |

You must strap `cmsense` to `cmin` in every testbench and every parent cell. The two pins exist only so that a testbench can break the CMFB loop to measure its loop gain.

The specification is `signoff/fdota.limits.toml`, a copy of the locked specification that is never edited. It holds the corners (85 of them) and the rows that fdota is held to on the extracted netlist. Stretch rows are measured and printed but gate nothing.

## Tools

You need these tools on your `PATH`:

| Tool | Used for |
|---|---|
| xschem | schematics and netlists |
| ngspice 45 | simulation |
| Magic 8.3 | layout, GDS and extraction |
| netgen | LVS |
| KLayout | DRC |
| tclsh 8.6 with tcllib | nunsize and the unit tests |
| gnuplot | plots of the device tables (Debian package `gnuplot-nox`) |
| signoff | sign-off of the built block |
| python3, rsync | helper scripts |

`signoff` is the tested sign-off command of this machine, and the project needs it. Run `signoff help` to read what it checks. Only a last line of `SIGNOFF PASS` from it means that a block is signed off. The SKY130 PDK is read from `$PDK_ROOT/$PDK` (by default `/opt/pdk/sky130A`). If `tclsh` cannot load the `json` package, install the Debian package `tcllib`.

## Setting up

Run this once in a fresh checkout:

    make setup

It creates `$HOME/.xschem`, which xschem needs, and the `build/` folder. Everything that the flow builds goes under `build/`, and nothing there is committed.

## Device tables

nunsize sizes a block from tables of its devices, made by sweeping a unit device in ngspice at every process corner, temperature and L. Build them with

    make char

which runs

    bin/nunsize char -device {nfet_g5v0d10v5 pfet_g5v0d10v5} -L {0.5 1 2} -corners {tt ss ff sf fs} -temp {-40 27 125} -plot

and writes one table for each device and corner under `build/char/`, with plots in `build/char/plot/`. You read one operating point out of a table by gm/ID with

    bin/nunsize lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1.65 -vsb 0 -gmid 12

and hold a table against a separate ngspice simulation with `bin/nunsize spot`. A missing table is named with the `nunsize char` command that makes it. A corner that the kit lacks, or one whose models draw random numbers (such as `tt_mm`), is refused with the list of the kit's corners. `bin/nunsize help` lists every subcommand. The grid, the columns, the look-up and the checks are described in Device tables of nunsize. `make plots` copies fresh plots into `doc/`, and `make model-load` times a load of the models by `.lib` against direct includes.

## Sizing

`nunsize plan` reads a spec file, the limits file that it names and the device tables, and sizes the block:

    bin/nunsize plan spec/fdota.tcl

It prints every transistor's total width W over its nf fingers, L, nf and current at the typical corner. It prints each resistor's model, width, length and resistance, and each MIM capacitor's plate size, plate count MF and total capacitance. Each predicted row is printed with its unit at typical and at its worst corner, with the aim and the limit. It writes `build/plan/fdota.sizes` (the sizes, and the load and reference current that every testbench takes from the plan) and `build/plan/fdota.expect` (every predicted figure at every corner of the limits file, 1/gm2 for the Rz sweep among them). The plan tries candidates over the second stage's gm/ID range, the Cc options of the spec (one plate up to 30 um a side, two or more equal plates above that), the tail and the sink. A candidate whose relations fail (the common-mode split, a saturation margin, a range) is rejected and the search goes on. A spec whose limits no candidate reaches fails with a line that starts with `infeasible:`, names the row that misses most first with the best figure reached, and writes no sizes. A missing table is named with the `nunsize char` command that makes it. `make plan` runs it and prints its wall time. How the plan sizes fdota is described in Sizing of fdota.

You write the planned sizes into the schematic with

    bin/nunsize emit -xschem fdota

which changes only the size attributes of `xschem/fdota.sch` (W, L, nf and the MIM plate count MF) and the PLAN block of every testbench, prints each value that it changes with its old and new value (for example `emit: M11A W 85 -> 90 (xschem/fdota.sch)`), and leaves every file as it was when any check fails. Commit the schematic after an emit. `bin/nunsize emit -xschem fdota -check` (`make emit-check`) writes nothing and fails, printing the same lines, when the committed sizes or testbench values differ from a fresh plan. CI runs it, so a size changed by hand in the schematic fails CI. To predict the figures of sizes that the plan did not choose, give them as a sizes file or a netlist:

    bin/nunsize plan spec/fdota.tcl -sizes build/netlist/fdota.spice

Add `-expect FILE` to write the predicted figures of those sizes at every corner, and `-schematic` to predict the schematic as drawn: no wiring, nothing lost to extraction, and every transistor as one device of its total width. A plan otherwise predicts the extracted layout, where each finger is a device of its own, because the kit's corner models shift the threshold by a factor that falls with a device's width.

You hold a plan's predicted rows against simulated figures with

    bin/nunsize proof -expect build/plan/fdota.expect -values build/signoff/fdota/spec/values.csv -rows {slew pm} -tolerance 5

which reads the values that `signoff run` or `signoff sim` wrote, prints the prediction beside the simulated figure at every corner, and fails when the prediction at the row's worst simulated corner is further off than the tolerance (in percent) or when any corner is a factor of 2 or more apart. `make relation-check` runs it for the slew row on the schematic (`signoff sim` of tb_step at all 85 corners) and on the extracted netlist of the last sign-off run.

`xschem/draw_fdota.tcl` types out the schematic's topology. It keeps no sizes and takes them from a sizes file (`tclsh xschem/draw_fdota.tcl build/plan/fdota.sizes`), so you need it only when the topology changes.

### The spec file

A spec file holds the design's own choices. Each statement is a key, its values and a reason, and the reason is required. Numbers are plain (2e-12, not 2p), lists are Tcl lists, and lines that start with `#` are comments. The limits and corners are read from the limits file and never typed into the spec. The limits path is relative to the folder that you run the plan from.

| Key | Values | Meaning |
|---|---|---|
| limits | path | the limits file, read through Python's tomllib |
| load | F | load capacitance of each output |
| ibias | A | reference current that the testbenches drive |
| margin | fraction | margin aimed for on every predicted binding row at its worst corner |
| wiring | first_stage, output, tail, cascode or mirror, F | extracted wiring capacitance of each first-stage output, each output, the tail with vbnc and rb2 (the nodes that ride on it), each cascode node, and vcmfb; all five must be given |
| loss | slew (V/us), cmfb_pm or pm (deg), gbw (MHz) or dc_gain (dB) | what extraction takes from a row beyond the relation with the wiring capacitance; slew and cmfb_pm must be given, the others are 0 when not given |
| mirror | nfet or pfet, {device width L fingers} | the reference device and the unit finger of every current source of that polarity |
| copies | {device fingers ...} | fixed bias branches in unit fingers |
| cmfb | {gain share margin} | M8 to ME2A ratio, share of ME0 in ME1A at balance, least margin of the CMFB range at every corner |
| pair | {L nf step gmid} | input pair L, fingers, width step per finger, gm/ID range at typical |
| cascode | nfet or pfet, {L gmid nf bias_nf} | cascodes and their bias copies at one current density |
| stage2 | {L gmid nf} | second-stage pfet, gm/ID a range {least greatest} that the plan searches in steps of 1 /V |
| bias | {vds_pair vsd_load} | drops on RB2 and RB1 |
| cc | {min max step} | Cc range in F, square MIM plates of at most 30 um a side on a grid of the side in um, two or more equal plates in parallel above one plate's value |
| rz | {ratio least} | Rz times gm2 at its worst corner, and its least value |
| sense | {ratio capacitor} | sense resistor against the second-stage output resistance, size of the bypass MIM |
| step | {feedback drive} | the gain -1 circuit of tb_step that the slew relation predicts: feedback resistor in ohm, differential step in V |
| size | device, {W L nf} | a device that no relation sets |

To size fdota for another load or bandwidth, copy `spec/fdota.tcl`, change `load`, point `limits` at a limits file with your rows, and run the plan on the copy. The output files are named after the spec file. `tests/cases/heavy.tcl` (5 pF, slew 5 V/us, GBW 10 MHz) and `tests/cases/light.tcl` (1 pF, GBW 40 MHz) are two such specs with their limits files, and tests/specs.test plans both and holds their rows on the schematic.

## Building and signing off fdota

Write the netlists from the schematics with

    make netlist

This runs xschem only. It writes the block netlist `build/netlist/fdota.spice` and the testbench decks `build/benches/tb_dc.spice`, `tb_diffloop.spice`, `tb_cmloop.spice`, `tb_step.spice`, `tb_cmstep.spice` and `tb_startup.spice`, and the deck of the Rz sweep, `tb_rzsweep.spice`, which is a study and no bench of the sign-off. The layout and every testbench take their device sizes from the schematic `xschem/fdota.sch`, whose sizes come from `nunsize emit`.

Every testbench of fdota (each `xschem/tb_*.sch` that places `fdota.sym`) takes its load and reference current from the plan. The load capacitors take `{cload}` and the reference source `dc {iref}` (tb_startup ramps it up to `{iref}`), and a code block named PLAN holds `.param cload=2p iref=10u`, which `nunsize emit` writes from the `testbench` lines of `build/plan/fdota.sizes`. A new testbench needs the same block, or emit fails and names it. You change the load and the reference current in the spec (`load`, `ibias`), never in a testbench.

Draw the layout with

    make layout

Magic reads every size from the block netlist and writes `build/layout/fdota.gds`. Because the layout follows the netlist, a new plan reaches the layout through `nunsize emit` and `make netlist`. How the supply and bias wiring is drawn, and what it does to the extraction, is described in Layout of fdota (`doc/layout.md`).

Sign off the block with

    make signoff

This builds whatever is out of date and runs `signoff run signoff/fdota.toml`, which checks DRC, LVS and extraction, then runs the testbenches below at every corner on the extracted netlist, and plants each fault of the sign-off file in a copy of the project to see that its row catches it. A whole run takes minutes, so you may want to start it in the background. The report is written to `build/signoff/fdota/report.json`. The output of the run is kept in `build/signoff-run/output.txt`, and its verdict line in `build/signoff-run/verdict`.

| Testbench | Circuit | Figures (row) |
|---|---|---|
| dc | outputs fed back to the inputs, settled from a transient operating point | `idd_ua` (supply_current), `cm_error_mv` |
| diffloop | outputs fed back to the inputs, loop broken by Tian's probe at both feedback wires | `gain_db` (dc_gain), `gbw_mhz` (gbw), `pm_deg` (pm) |
| cmloop | input common mode held at vcm by ideal sources that feed back only the differential part, CMFB loop broken by Tian's probe between `cmsense` and `cmin` | `gain_db`, `ugf_mhz`, `pm_deg` (cmfb_pm) |
| step | gain -1 with 30 kohm resistors, drives centred on vcm, a 2 V differential step up and then down | `slew_vus` (slew), `slew_rise_vus`, `slew_fall_vus`, `settle_rise_ns`, `settle_fall_ns` |
| cmstep | the gain -1 circuit of step with both drives on vcm, which step together by 200 mV up, back, down and back, 1.5 us apart | `error_mv` (cm_step), and for each edge N its `errorN_mv`, the kick `kickN_mv` and the kick's decay time constant `tauN_ns` |
| startup | outputs fed back to the inputs as in dc, with vdd, vcm and the reference current ramped up from zero over 10 us and a 30 us run from the all-zero operating point | `error_mv` (startup), and at the end of the run the static error `cm_error_mv`, the outputs' difference `dm_mv`, the supply current `idd_ua` (mean of the last 2 us) and `settle_us`, the time from which the output common mode stays within 20 mV of vcm |

Each testbench refuses an operating point outside the working state, with a line that starts with `Error:`. Every analysis of fdota but startup starts from ngspice's transient operating point, because no DC method converges on the block (its start-up branch removes the all-off solution that gmin and source stepping follow). tb_cmloop runs its transient operating point over 8 us in 100 ns steps: over 4 us it ran for minutes without finishing at some extracted corners of the blocks of commits afd8324 and 6c611f4 in scratch sign-off runs, and over 8 us it did the same for the block of commit 749f256, whose sizes were therefore not kept.

tb_cmstep refuses only outputs outside the rails or more than 300 mV apart. An output common mode far from vcm is its figure, and is reported, not refused, because signoff counts a refused run as no value. With the 300 mV refusal of the other testbenches every run of the fault cmfb_inverted was refused (85 of 85 in a scratch `signoff run --only faults` on commit 2fdfa51 with tb_cmstep added), and the fault went uncaught. Each edge also prints the kick of the output common mode at its step and the time constant of the kick's decay to 1/e of its distance from the final level. A CMFB loop that behaves like a single pole sets that time constant near 1/(2 pi UGF) of tb_cmloop, which the unit test cmstep-3.2 holds within 0.75 to 1.33 at the typical corner on the schematic. In the CI run of commit b670a65 the ratio to tb_cmloop's figure at the same corner lay between 0.91 and 1.25 at every edge of all 85 corners on the extracted netlist, and every kick had the sense of its drive step. An edge whose kick does not decay prints a line that starts with `Note:` in place of its time constant.

tb_startup starts from the operating point with every source at zero, which is the all-zero solution, and takes no `.ic`, `.nodeset`, `optran` or `uic`, so the block must power itself up. Its `error_mv` is the largest distance of the output common mode from vcm between 28 and 30 us. It refuses a run in which no source or output moves 1 mV from 0 V, a vdd, vcm or reference current that lies more than 0.1 % from its final value at 10 us, and an output more than 10 mV outside the rails between 28 and 30 us. An all-off block, with both outputs near 0 V, is not refused. It reports about vdd/2 of error, so the fault no_startup below is caught. A run whose output common mode ends more than 20 mV from vcm prints a line that starts with `Note:` in place of `settle_us`.

The transient of tb_startup runs in steps of at most 50 ns. The step was chosen from scratch runs of the deck and extracted netlist that `signoff sim signoff/fdota.toml startup` wrote on commit a831c5b, with only the step of the `tran` line changed, one run each, pinned to one core, with the benches' `.spiceinit`. The six corners were tt_3v30_27, ss_2v97_m40, ff_3v63_125, fs_2v97_125_rchigh, fs_2v97_m40_rchigh and sf_3v63_m40_rclow, and the figures are compared with the run in 5 ns steps at the same corner. CPU s are user seconds. The sign-off run uses a `.spiceinit` of its own, and with it a run at tt cost 2.22 s (see CI time).

| Maximum step | CPU s at tt | CPU s, six corners | error_mv, largest difference | settle_us, largest difference |
|---|---|---|---|---|
| 5 ns | 10.87 | 9.9 to 15.9 | | |
| 20 ns | 3.30 | 3.3 to 4.6 | 0.0000001 mV | 0.020 us |
| 50 ns | 1.63 | 1.6 to 2.3 | 0.000001 mV | 0.009 us |
| 100 ns | 1.56 | 1.3 to 1.9 | 0.0002 mV | 0.100 us |

The block without its start-up devices gave the same figures in 5, 50, 100 and 200 ns steps at tt_3v30_27, ss_2v97_m40, ff_3v63_125, fs_2v97_125_rchigh and sf_3v63_m40_rclow, all off at each, so the step does not decide whether the block starts.

| Fault | Patch | Must fail |
|---|---|---|
| cc_halved | `tests/faults/cc_halved.patch`, CCA and CCB at 28 x 14 um in place of 28 x 28 um | pm (the slew row cannot catch it, because a smaller Cc slews faster) |
| m2_width_third | `tests/faults/m2_width_third.patch`, M11A and M11B at a third of their width | pm |
| cmfb_inverted | `tests/faults/cmfb_inverted.patch`, the inputs of the CMFB amplifier swapped (ME1A on vcm, ME1B on cmin) | cm_step |
| no_startup | `tests/faults/no_startup.patch`, MSA and MSB removed from the schematic and from the layout's floorplan | startup |

Each fault's build remakes the netlist and the layout (`make netlist layout`), so the row is measured on the faulted block's own extraction. A scratch `signoff run signoff/fdota.toml --only faults` on commit a831c5b caught no_startup by the startup row at all 85 corners (1483.8 to 1814.3 mV).

You run tb_startup on the block without its start-up devices at every corner with

    make no-startup

This copies your working tree to `build/no-startup/project`, applies `tests/faults/no_startup.patch`, runs `make netlist layout` there and then `signoff sim` of tb_startup at all 85 corners, on the schematic and on the extraction of the faulted layout. It prints `error_mv`, `cm_error_mv` and `idd_ua` for each corner and netlist, marks a corner `all off` when its output common mode ends more than 1 V below vcm, and fails when a figure is missing. It took 91 s wall on 2 cores on commit a831c5b. The results are in Sizing of fdota (section Start-up).

The last line of the output is the verdict. Only a last line of `SIGNOFF PASS` means that the block is signed off. `SIGNOFF OPEN` exits with status 0 but only says that everything that failed is on the list of open items.

After a sign-off run, check the extracted block with

    make layout-check

This reads the extracted netlist and the dc logs that the sign-off run left, and runs `layout/extraction.tcl` three times. `count` prints the resistors and nodes of each net and fails when the netlist holds more than 3,000 resistors, the budget that keeps a bench run cheap. `sources` runs tb_dc once at tt on the extracted netlist and prints the source voltage of every device of the mirrors of MB1, MB3 and ME2A and its shift from the reference. `cm` runs tb_dc on the schematic at every corner, as drawn and finger by finger, and fails when the wiring (the extracted static output common mode less the finger-by-finger schematic's) differs by more than 3 mV at any corner. It also prints how far the fingers alone move the schematic's figure. It prints its wall time on its last line (71 s on 2 cores in a scratch run after a sign-off run of the layout of commit 777c0ce).

You sweep the compensation resistor of the signed-off block with

    make rzsweep

This runs `bin/nunsize rzsweep -corners tt_3v30_27 -worst pm`. It runs `tb_rzsweep` (the differential loop of tb_diffloop with the length of XRZA and XRZB as a parameter) on a copy of the extracted netlist of the last sign-off run, at nine Rz from 0.5 to 2 times 1/gm2 and at the planned Rz, at tt_3v30_27 and at the corner where that run found the least phase margin. It writes a table for each corner and a plot of phase margin and GBW against Rz gm2 to `build/rzsweep/`. It fails when a run or a figure is missing, when the plan's phase margin lies more than 2 deg from the sweep's at either end or at the planned Rz, or when the planned point lies more than 0.1 deg or 0.5 % from tb_diffloop in the sign-off run. It prints its wall time on its last line (43 and 46 s on 2 cores, pinned, in two scratch runs on commit 82b4349). Sizing of fdota (section Rz sweep) shows the results.

## Open items and listed misses

What is not met yet stands in `signoff/pending`, one row per item with its reason. `signoff` still runs and prints every item on that list. Rows can only be removed or narrowed. The one kind of row that may be added is a row whose reason starts with `tool:`, which reports a fault in `signoff` itself.

Unit tests that fail but are kept in stand in `tests/misses`, one row per test case with its name and the reason it fails. A listed miss is printed on every run and does not fail it.

## Testing

Run the whole check with

    make test

This sets up, builds the device tables, plans the block and holds the committed schematic against the plan (`make emit-check`), builds the netlists and the layout, runs the unit tests, the full `signoff run`, `make layout-check`, `make relation-check` and `make rzsweep`, and prints the sign-off verdict last. It fails when any of these fail. The unit tests read the tables that `make char` has just built. `make` runs the same flow without the unit tests, the relation check and the Rz sweep.

The unit tests alone run with `tclsh tests/all.tcl`. It runs every `tests/*.test` file and prints `N passed, N failed` as its last line. The run fails on a failing test that `tests/misses` does not list, and also on a listed miss whose test now passes or no longer exists.

CI calls `.ci/run`, which checks that every tool is present, installs tcllib and gnuplot-nox if they are missing, creates `$HOME/.xschem`, runs `make test` and prints the open items of `signoff/pending` whether or not the run passed. It is written to run on a clean clone with an empty home folder and no input.

## CI time

CI has 2 cores and 60 minutes. The times below come from one run: `.ci/run` on a clean clone of commit dd92a01 with an empty home folder, pinned to 2 cores of an 8-core machine, on 2026-12-26. It ended with `SIGNOFF PASS fdota: 5 passed; not applicable: lock, lef, rebuilt, goals` and 352 unit tests passed, 0 failed.

| Step | Wall time |
|---|---|
| whole `.ci/run` | 1650 s |
| `make char` (10 tables, target under 60 s) | 38 s |
| `make plan` (target under 5 s) | 32.5 s |
| `signoff run` | 1013 s |
| checks of `signoff run`, as it prints them | spec 574 s, faults 438 s, pex 4 s, drc 6 s, lvs 2 s |
| `make layout-check` | 31 s |
| `make relation-check` | 25 s |
| `make rzsweep` | 37 s |

The startup testbench and the fault no_startup came with that commit. The CI run of commit b670a65, without them, took 1596 s, with `signoff run` at 1002 s (spec 498 s, faults 504 s); the CI run of commit 8968cab, whose tb_cmstep walked to each kick's peak point by point, took 1665 s, with `signoff run` at 1057 s (spec 558 s, faults 499 s). The faults check of dd92a01 took less time than that of b670a65 although it holds one fault more; the cause was not traced, and the runs of one deck vary by up to 60 % on this machine (see the CPU table below).

Every testbench runs at all 85 corners on the extracted netlist, so the CPU time of one run is a figure of the testbench. The table gives the CPU seconds of one run at tt_3v30_27, on the decks that `signoff run` wrote in the CI run of commit b670a65, with the sign-off run's ngspice settings, pinned to one core, median of five scratch runs. "Before" is the same testbench on the decks of commit 1e57451.

| Testbench | Before | CPU s of one run |
|---|---|---|
| dc | 1.04 | 1.67 |
| diffloop | 2.07 | 2.43 |
| cmloop | 2.32 | 2.05 |
| step | 1.95 | 2.12 |
| cmstep | | 4.64 |
| startup | | 2.22 |

The decks of dc, diffloop, cmloop and step did not change between the two, so their differences show how much one deck varies between runs on this machine (up to 60 %). tb_cmstep costs about twice as much as tb_step because its transient runs 6 us in 4 ns steps, which the decay of each kick (20 to 50 ns) needs. With a maximum step of 10 ns the run cost 2.7 s in a scratch run at tt, but the time constants read 3 to 8 % off a run in 1 ns steps, and with 40 ns the decay of the first edge could not be timed. `make relation-check` runs tb_step on the schematic at all 85 corners (about 1 s of CPU each) and two proofs. `make rzsweep` runs tb_rzsweep 20 times (about 2.5 s of CPU each) and four plans of given sizes (about 12 s wall each).

tb_startup was timed in the same way, in user and system seconds with the `.spiceinit` that signoff writes, on the deck and extracted netlist that `signoff sim signoff/fdota.toml startup` wrote on commit a831c5b. tb_cmstep, timed beside it on that commit, gave 4.00 s. tb_startup costs about half of tb_cmstep because its 30 us run takes steps of up to 50 ns.

The whole table is projected from these figures as follows. The testbenches not built are taken at the cost of the nearest built one: noise and rejection at 2.43 s like diffloop, and swing at 2.12 s like step, with offset as 30 samples of dc at typical; startup is taken at its measured 2.22 s. The nine that run at every corner then cost about 22.1 s of CPU a corner, 1,880 s over 85 corners, and offset adds 50 s, so the spec check would take about 965 s on 2 cores. The three faults of the CI run of commit b670a65 took 504 s; no_startup reruns tb_startup at 85 corners on its own build, 293 s wall on 2 cores in a scratch `signoff run --only faults` on commit a831c5b; and the fifth, outputs_shorted, needs only LVS. With the 594 s of the other steps (the unit tests take most of it), the whole CI run would take about 2,360 s, 39 minutes, without the mismatch samples of the rows that DR20 asks for, which are not built: inside the 45-minute budget.

`make plan` misses its target of 5 s, because loading the ten tables and searching about 490 candidates take most of its time (listed as the miss plan-11.1). `make char`, `make plan`, `make signoff`, `make layout-check`, `make relation-check` and `make rzsweep` print their wall time and exit status on their last line, so every CI log records them.

## Design review

The design review of the plan of fdota lists fourteen findings, DR1 to DR14, its review of the first block as built adds DR15 to DR19, and its review of the re-sized block adds DR20 to DR23. Their fixes, the test or run that covers each and its status are kept in Design review of fdota (section Findings).
