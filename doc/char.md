# Device tables of nunsize

Every sizing relation of fdota needs the small-signal figures of a device at its bias: gm/ID, the current density, the intrinsic gain, the body effect and the capacitances. `nunsize char` measures them once per device, process corner, temperature and L, by sweeping a unit device in ngspice, and writes them as text tables under `build/char/`. `nunsize lookup` reads one operating point out of a table by gm/ID, in the manner of the gm/ID design kits.

## Making the tables

Type the command as the statement of work gives it:

    bin/nunsize char -device pfet_g5v0d10v5 -L {0.5 1 2} -corners {tt ss ff sf fs} -temp {-40 27 125}

`make char` runs it for both devices at once, draws the plots, and prints its wall time. `make test` and CI run `make char`.

| Option | Meaning |
|---|---|
| `-device` | `nfet_g5v0d10v5`, `pfet_g5v0d10v5`, or a list of both |
| `-L` | channel lengths in um, 0.5 to 20 |
| `-corners` | sections of `libs.tech/combined/sky130.lib.spice` |
| `-temp` | temperatures in C, -55 to 175 |
| `-j` | ngspice runs at once (default: the cores this process may use) |
| `-tables` | folder of the tables (default `build/char`) |
| `-plot` | draw the plots after the tables (needs gnuplot) |

Braces split by the shell (`{0.5`, `1`, `2}`) are joined again, so the command reads the same whether you quote a list or type it in braces.

Each device and corner is one ngspice run in its own folder under `build/char/.run-PID/`. It loads the corner's models once and sweeps VGS inside loops over temperature, VSB and VDS, with one instance for each L, because `alter` of L keeps the model bin that was chosen when the card was parsed (DR11). Every run uses one thread. A run fails on a non-zero exit, on any `Error` line of its log, and on output that does not read as the expected number of rows of finite numbers. The tables are moved into place only when every run of the command has worked, so a failed or interrupted command leaves the earlier tables as they were. The run folder of a failed command is kept for its logs.

## The grid and the columns

The unit device is W = 10 um in 2 fingers, with the drain and source areas and perimeters that xschem writes for the fdota netlist. Source is grounded, and every bias is a magnitude for both polarities.

| Axis | Points |
|---|---|
| temp | as given (C) |
| L | as given (um) |
| vsb | 0, 0.25, 0.5, 0.75, 1, 1.5, 2 V |
| vds | 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 1, 1.25, 1.65, 2, 2.5, 3.3 V |
| vgs | 0 to 3.3 V in steps of 20 mV |

Each table is `build/char/DEVICE/CORNER.tsv`. Its header names the device, the corner, the PDK and the library section, the ngspice version, the unit device, the grid and the units. A row holds the keys `temp`, `L`, `vsb`, `vds` and `vgs`, and these figures:

| Column | Unit | Meaning |
|---|---|---|
| `id_w` | A/m | drain current per metre of W |
| `gm_id` | 1/V | gm/ID |
| `gm_gds` | 1 | intrinsic gain |
| `gmb_gm` | 1 | body transconductance over gm |
| `vth`, `vdsat` | V | threshold and saturation voltage, magnitudes |
| `ft` | Hz | gm/(2 pi cgg) |
| `cgg_w`, `cgs_w`, `cgd_w`, `cdd_w` | F/m | capacitances per metre of W |

The capacitances that ngspice's BSIM4 reports as `cgg`, `cgs`, `cgd` and `cdd` are the intrinsic part only. In a scratch ngspice run on 2026-12-25 (its deck was not kept) of the unit nfet at tt, 27 C, L = 0.5 um, VGS = 1.2 V and VDS = 1.65 V, ngspice gave `cgg` = 8.35 fF, while the gate current of a 1 MHz AC drive gave 14.46 fF, and `cgg + cgso + cgdo` gave 14.55 fF. The tables therefore hold cgg + cgso + cgdo + cgbo, cgso - cgs, cgdo - cgd and cdd + cgdo + capbd, so that C1 and C2 of the pole estimates (DR4) include the overlap and drain junction parts. The spot check below holds `cgg_w` against an AC measurement for this reason.

Far below threshold at a slow, cold corner ngspice gives a current and a gm of exactly zero. The ratios divide by the figure plus 1e-30, so they read 0 there.

## Corners and the model load

A corner is a section of the kit's combined library, `libs.tech/combined/sky130.lib.spice`. nunsize reads the section's `.param` and `.include` lines and includes the files directly, because `.lib` on that file is slow. A corner that the library lacks is refused with the list of its sections, and a section that switches on mismatch or process Monte Carlo (`tt_mm`, `mc`) is refused, because its models draw random numbers.

`make model-load` times one operating point of the nfet with the tt section loaded both ways, three times each. In a run of `make model-load` at commit 3fd7e2b on 2026-12-25, pinned to 2 cores of this 8-core machine while a CI run used 2 others, `.lib` took 5.64, 6.08 and 6.39 s of wall time and the direct includes took 0.31, 0.31 and 0.31 s. Both decks gave a drain current of 90.356 uA. The plan had measured about 5 s against 0.2 s.

The names sf and fs must be read from the model parameters, not from the library's header, which calls sf "Slow N/Fast P". For the thick-oxide devices the sf section sets `sw_vth0` to -0.045 V for the nfet and -0.08 V for the pfet, which lowers the nfet threshold and raises the magnitude of the pfet's. The tables agree: at 27 C, L = 1 um, VDS = 1 V and VSB = 0.5 V, the nfet threshold is 0.976 V at tt and 0.900 V at sf, and the pfet's is 1.128 V at tt and 1.216 V at sf. These thresholds come from `nunsize lookup` at gm/ID = 12 /V on the tables of `make char` at commit 0ad72e8. For these devices sf is therefore a fast nfet with a slow pfet, and fs the reverse.

## Looking up a point

    bin/nunsize lookup -device nfet_g5v0d10v5 -L 1 -corner tt -temp 27 -vds 1.65 -vsb 0 -gmid 12

This prints `vgs`, `id_w`, `gm_id`, `gm_gds`, `gmb_gm`, `vth`, `vdsat`, `ft`, `cgg_w`, `cgs_w`, `cgd_w` and `cdd_w`, one `name = value` a line, in SI units. Other tools call `nunsize::table::point` for the same result.

L and temperature must be points of the table. VDS and VSB may lie between grid points. The grid sweeps around the bias, up to four in each of VDS and VSB, are blended into one sweep with cubic Lagrange weights, and the gm/ID is then solved on that sweep. Each grid sweep is first shifted in VGS by its own threshold, so that the sweeps are blended at equal overdrive, because VSB moves the threshold and at a fixed VGS the current of two neighbouring sweeps can differ by a large factor. `id_w`, `gm_gds` and `ft` are blended in log.

gm/ID is solved on the design branch of the sweep: from VGS = 3.3 V down to the first peak of gm/ID. Far below threshold the models give gm/ID above that peak again, at currents of no use, so that region is left out. In the nfet table at tt of `make char` at commit 0ad72e8, at 27 C, L = 2 um, VDS = 1.65 V and VSB = 0, gm/ID is 27.5 /V at VGS = 0 and 18.6 /V at the peak above threshold (VGS = 0.74 V). Near that peak, and on the weak-inversion plateau of a sweep without one, gm/ID no longer sets the current: for the nfet at tt, -40 C, L = 0.5 um and VDS = 0.6 V a probe of commit 0ad72e8 found 22.938 /V at 4.3e-3 A/m and 22.9388 /V at 5.0e-4 A/m. The look-up therefore stops where a 1 % change of gm/ID moves the current by more than 20 %, and the refusal gives the largest gm/ID that it takes at that bias.

A query is refused, never extrapolated, for an L or temperature that was not characterised, a VDS or VSB outside the grid, a gm/ID above the usable top or below the table's least, a number that is not finite, a missing table (the error names the `nunsize char` command that makes it) and a garbled table. A table is garbled when its header, its row count, the characters or field count of any row, or, in a sweep that the look-up reads, a row's keys, its VGS, a number or the sign of its current is wrong.

## Checks

**Spot check.** `nunsize spot` looks up one point at every L of a table, then simulates the same points in a deck of its own, with its own device lines, `.temp` in place of the control loop, an `op` for `id`, `gm` and `gds`, and the gate current of a 1 MHz AC drive for `cgg`. It holds `id_w`, `gm_id`, `gm_gds` and `cgg_w` within 2 %. The unit tests char-6.1 to char-6.4 run it on the tables of `make char`. In the CI run of commit 3fd7e2b (a clean clone, pinned to 2 cores, on 2026-12-25) the largest deviation of each was:

| Test | Device, corner, temp | VDS, VSB, gm/ID | Largest deviation over L = 0.5, 1, 2 um |
|---|---|---|---|
| char-6.1 | nfet, tt, 27 C | 1.65 V, 0 V, 12 /V | 0.24 % (cgg_w at 0.5 um) |
| char-6.2 | nfet, ss, 125 C | 0.35 V, 1.2 V, 10 /V | 0.42 % (id_w at 1 um) |
| char-6.3 | pfet, tt, 27 C | 1.65 V, 0 V, 12 /V | 0.28 % (cgg_w at 0.5 um) |
| char-6.4 | pfet, sf, -40 C | 0.45 V, 0.3 V, 14 /V | 0.68 % (id_w at 0.5 um) |

char-6.2 and char-6.4 lie between grid points in VDS and VSB. In the same run the spot check failed each planted fault by far more than its limit: a unit width of 5 um in place of 10 um by 100.2 % (cgg_w, char-7.1), the VDS and VSB grids fed to the wrong sources by 87.4 % (id_w, char-7.2), and the tt models used for the ss table by 79.7 % (id_w, char-7.3). In ngspice 45 a deck that alters L prints "Error: no model available" for the new L, which char refuses (char-7.5). With that refusal patched out too (char-7.4), the table at L = 2 um came out 73.1 % off in `id_w` and 74.7 % off in `gm_gds`. char-7.6 runs the same points on an unpatched copy and passes.

**Between grid points.** A probe on 2026-12-25 ran the spot check at 196 points spread over both devices, every corner and temperature, VDS from 0.07 to 2.9 V, VSB from 0.1 to 1.9 V and gm/ID from 5 to 15 /V, mostly between grid lines, and at 36 points at 97 % and 99.5 % of the usable top. It ran on the working tree just before commit 3fd7e2b, whose look-up arithmetic is the same, and its scripts were kept outside the project. Of the 196 points 15 were malformed by the probe's own script, 11 were refused as above the usable top, 127 passed (worst 1.89 %) and 43 failed. 41 of the failures lie below VDS = 0.15 V, in deep triode, where they were 2.3 to 4.0 % off, and 2 lie between the VSB grid points 1.5 and 2 V (2.11 and 2.81 %). Of the 36 points near the top, 25 passed (worst 1.93 %), 8 were refused and 3 failed, all at VDS = 0.07 V, by 2.8 to 7.1 %. The unit tests char-8.1 to char-8.5 keep one case of each kind, and the four that fail are listed misses. Between grid points below VDS = 0.15 V or above VSB = 1.5 V, treat a look-up as good to about 4 %, and to about 7 % near the usable top in deep triode.

**gm against the current.** In weak inversion gm/ID equals the slope of ln(ID) against VGS. char-6.5 takes it from neighbouring rows of the nfet table at tt, 27 C, L = 1 um, VDS = 1.65 V, VSB = 0. In the CI run of commit 3fd7e2b the slope between 0.20 and 0.22 V was 17.241 /V, and the `gm_id` column gave 17.241 /V.

**Hand calculation.** The figures below were read from the nfet table at tt, L = 1 um, VDS = 1.65 V and VSB = 0 of `make char` at commit 0ad72e8, run on 2026-12-25. In weak inversion gm/ID = 1/(n UT). At VGS = 0.2 V the table gives 17.241 /V at 27 C, and with UT = 25.865 mV this is n = 2.242. With n held, the relation predicts 1/(2.242 x 20.091 mV) = 22.20 /V at -40 C and 1/(2.242 x 34.310 mV) = 13.00 /V at 125 C, and the table gives 22.195 and 13.010 /V at the same VGS, within 0.1 %. A temperature loop that did not take effect would leave 17.2 /V at every temperature. In strong inversion 2/VOV is an upper bound: at VGS = 1.2 V and VTH = 0.808 V (27 C) it gives 5.11 /V against 4.52 /V in the table, 11 % lower because of mobility degradation and velocity saturation.

## Plots

`make plots` runs `make char` and copies its plots into this folder. Each shows gm/gds, ID/W and fT against gm/ID at 27 C, VDS = 1.65 V and VSB = 0, for each L at tt (solid), ss (dashed) and ff (dotted), over the design branch of each sweep. These plots are generated files, made by `nunsize char -plot` through `make plots` at commit 0ad72e8.

![nfet_g5v0d10v5](char_nfet_g5v0d10v5.png)

![pfet_g5v0d10v5](char_pfet_g5v0d10v5.png)

## What the tables leave out

Temperatures between the characterised ones are not interpolated. Every figure is for the unit device's finger width of 5 um, so narrow-width effects of other fingers (fdota also has 2 um and 4 um fingers) are not in the tables. The tables hold no mismatch. VGS stops at 3.3 V.
