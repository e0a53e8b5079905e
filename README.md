# ashground-sizer

An equation-driven Tcl tool that sizes, draws and characterises raised-array-ground SRAM tiles on SKY130
(sky130A, transistor level), for retention RAM with low standby leakage. Each pair of rows has its own array
ground VXGND<p>, switched to VSSA by a footswitch M_X and held in standby by a clamp M_y (the reference design,
"Low Power-High Performance Embedded SRAM Circuit Techniques with Enhanced Array Ground Potential", sections III
and IV). Plan: ../shared/architecture.md; review: ../shared/design-review.md; the review table, with the test or run
that covers each finding, is doc/design_review.rst.

## Commands
- `make` : the main job on the default spec `spec/tile16x16.tcl`: prints the sizes, writes the SPICE netlists
  and draws the layout (Magic) into `build/tile16x16/` (`netlist/`, `mag/`, `gds/`).
- `make test` : the tool on both specs (the default and the pull-up study, spec/tile16x16_study_pullup.tcl),
  the unit tests (tcltest, closing on "N passed, N failed, N listed misses"; the listed misses, tests/misses,
  are failing cases kept with their reasons and do not fail the run), then `signoff run signoff/ashground.toml -D
  spec=tile16x16` (the default, whole) and `signoff run signoff/study_pullup.toml` (the study's own
  configuration, its array only), then prints `signoff/pending`. `.ci/run` installs what is missing, sets HOME to an empty
  folder and calls it.

The tool itself: `bin/ashground-sizer SPEC [--out DIR] [--stage size|netlist|layout ...]` (stages fit and views
are not built yet and stop the run with that message). A run writes into `DIR.tmp.<pid>` and renames it over
DIR only when every stage succeeded; a failed run leaves the last good DIR untouched.

## Tools it needs
- tclsh 8.6 with tcltest (Debian `tcl`), tcllib, GNU make; a Python with KLayout's module (`klayout.db`) for
  the symmetry check.
- Magic 8.3 (layout, `magic -dnull -noconsole` with the kit's magicrc), netgen, KLayout, ngspice 45.
- The sky130A kit at `$PDK_ROOT` (models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`).
- `signoff`: the project's sign-off (DRC in Magic and KLayout, netgen LVS, Magic RC extraction, the
  specification's rows on the extracted netlists, planted faults, the lock). Only a last line of
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure stands in `signoff/pending`.

## What is built (issues 2, 3, 4, 8, 9, 10, 11, 16, 17 and 18)
| cell | what | sizes |
|---|---|---|
| ag_bitcell | 6T, one NMOS strip bl,acc,q,pd,vxgnd,pd,qb,acc,blb and one PMOS strip; q/qb cross-coupled on li1; ptap (VSS) and ntap (VDD) in the cell; rows mirror in pairs; 3.28 x 6.695 um, every source/drain 0.25 um long or more (poly.7) | access nfet_01v8_lvt 0.42/0.15 um, pull-down nfet_01v8_lvt 3.36/0.50 um (for hold_snm, doc/standby.md), pull-up pfet_01v8_lvt 0.42/0.35 um |
| ag_footswitch | M_X, nfet from VXGND<p> to VSSA, gate FS<p>, ptap on VSS | nfet_01v8 4 x 2.00/0.15 um |
| ag_clamp | M_y, diode-connected pfets from VXGND<p> to VSSA (gate on VSSA), nwell on VDD, six columns of fingers; in the study, a diode-connected nfet on its side (gate and drain on VXGND<p>, body on VSS) | pfet_01v8_lvt 29 x 0.70/0.45 um; study nfet_01v8 1 x 0.42/8.00 um |
| ag_sense_amp | StrongARM latch for one column (INP, INN, SAE, OUTP, OUTN, VDD, VSS), input pair and latch nfets common-centroid with dummies as poly over field, so X1/X2 and OUTP/OUTN carry equal extracted diffusion, and SAE routed alike to both outputs; two bit-cell pitches wide (doc/sense_amp.md); 16 in the tile, in two staggered rows under the array | input nfet_01v8 2 x 3.11/0.50 um and latch nfets 2 x 15.90/0.39 um by Pelgrom (A_VT from views/kit/sky130A_mismatch.tcl), latch pfets pfet_01v8_lvt 2 x 1.00/0.35 um |
| ag_precharge | per column on VDDA: pfets from BL and BLB to VDDA and the equaliser, gates on PRE_B (low precharges); over the array | pfet_01v8_lvt 2 x 1.61/0.35 um a side, sized by the tool for 1.0 ns at the worst of 30 points (sf, -40 C, 1.08 V); equaliser pfet_01v8 0.42/0.15 um |
| ag_write_driver | per column on VDDP: BL - WEN - DINB - VSS and BLB - WEN - DIN - VSS, and the DIN inverter; WEN high writes Q = DIN<c> | nfet_01v8 1 x 1.71/0.15 um, sized for 1.0 ns at the worst point (fs, 125 C, 1.08 V); inverter 0.84/1.68 um |
| ag_output_latch | per bit on VDDP: NAND2 SR latch of the sense amplifier's outputs and an output inverter on DOUT<c>, holding from one SAE to the next | nfet_01v8 0.84/0.15 um, pfet_01v8 1.68/0.15 um |
| ag_tile | 16 x 16 cells, 8 footswitches and 8 clamps in the left column, the column periphery over and under the array (doc/periphery.md), VDDA and VSS met2 straps left of the array and a VDDP strap right of it; VSSA has no substrate tap | pins DIN0..15, DOUT0..15, WL0..15, FS0..7, PRE_B, WEN, SAE, VDDA, VDDP, VSS, VSSA; top-cell labels vxgnd0..7, bl<c>, blb<c>, outp<c>, outn<c>, every storage node (xr<r>c<c>_q/_qb, q_p<p>/qb_p<p> for the probed cell of each pair) |

The spec table (spec/tile16x16.tcl) gives the cell's sizes, the standby targets and the most fingers of
M_X and M_y; the tool sizes their finger counts from the leakage model and prints each with its equation
(doc/leakage.md). It sizes the precharge and the write driver by the integral of the bitline's capacitance
over the device's current from the kit's output curves, at the worst of the 30 points (doc/periphery_sizing.md).
The footswitch control is one gate pin per pair (FS<p>) and the wordlines are pins; the retention logic (RET,
row selects) and the wordline drivers come with the row periphery. Benches: benches/<spec>/standby.sp (rows
standby_leakage_ratio, the project's standby_ratio_cool, standby_vxgnd, standby_data_kept, leakage_model),
benches/<spec>/snm.sp (hold_snm), benches/<spec>/write.sp (the project's write_through_ports, both values
into row 0 through DIN and WEN), benches/<spec>/trip.sp (the stretch row write_trip_margin) and
benches/<spec>/latch.sp (the project's output_latch_holds), written by the tool, with post scripts
benches/*_post.tcl. The standby figures are I(VDDA), what the array's supply delivers, read with every source
moved down by VDD so that the supply nodes sit at 0 V (doc/standby.md), with I(VDDP) and I(VSSA) printed beside
it; figures and the three attempts on standby_leakage_ratio in doc/standby.md, the write in doc/write.md.
Nothing of the row periphery, replica, controller or views is built: `signoff/pending` lists every row, cell,
fault, check, crossing run and review case not built or not met.

Planted faults (signoff's faults check, patches in tests/faults/):

| fault | patch | build | must fail |
|---|---|---|---|
| clamp_removed | no ag_clamp in the tile's layout or schematic | `make layout netlist SPEC=spec/$spec.tcl` | standby_vxgnd (pending on the study: the row fails without it) |
| footswitch_wide | each M_X finger ten times the sizer's width in layout and schematic (layout.tcl, netlist.tcl) | `make layout netlist SPEC=spec/$spec.tcl` | standby_leakage_ratio (pending on both specs: the row fails without it) |
| footswitch_wide_cool | the same patch | `make layout netlist SPEC=spec/$spec.tcl` | standby_ratio_cool, the project's row at -40 and 27 C (pending on both specs: the row is unmet on the default and has no figure at four cold points of the study) |
| bitcell_pullup_open | the drain contact of the pull-up on Q left out of ag_bitcell's layout | `make layout SPEC=spec/$spec.tcl` | lvs |
| bitcell_access_spacing | pull-down diffusion 0.05 um from an access gate's poly (poly.4 asks 0.075 um) | `make layout SPEC=spec/$spec.tcl` | drc |
| sa_half_width | one of the sense amplifier's input devices keeps one working finger of two (layout and schematic) | `make layout netlist SPEC=spec/$spec.tcl` | sa_offset (default spec only: the study's configuration signs off its array, and its sense amplifier is the default's) |

The study's configuration (signoff/study_pullup.toml) runs the first five, on its own array.

The leakage model (lib/ashground/leakage.tcl, doc/leakage.md) predicts VXGND and the standby ratio from the kit
fits (lib/ashground/kit.tcl, fixture views/kit/sky130A_fits.tcl, `make kit` over every spec in spec/); the
standby bench's post script prints its error against the simulated supply ratio (row leakage_model, met on
the default spec and at the study's 26 converged points) and the model's hot-corner bound on the ratio. The
pull-up study (doc/study_pullup.md) is a second spec with pfet_01v8 pull-ups and an nfet diode clamp, signed off
by its own configuration on what differs from the default (its bit cell and array in ag_tile): it
meets standby_leakage_ratio at -40 and 27 C and hold_snm wherever its bench converges, but at ss, fs and tt,
125 C junction leakage to the substrate bounds its ratio under 4 x, and it misses standby_vxgnd at ss, 125 C. The benches are written per spec into benches/<spec>/.

The qcrit bench (benches/qcrit.tcl, a signoff command bench on the extracted ag_bitcell) finds the coupling
capacitance that flips the cell for noise steps of 1, 200 and 300 ps, symmetric and one-sided, against the
tool's model (lib/ashground/stability.tcl, doc/stability.md): rows charge_model_symmetric,
charge_model_onesided and onesided_weaker. A decision counts only once the storage nodes are half the swing
apart, looked at in multiples of the cell's regeneration time constant at the point.

The sense amplifier's input offset is measured by the saoffset bench (benches/saoffset.tcl, 40 mismatch
samples at tt, row sa_offset; a run without mismatch at each of the five corners for the project row
sa_systematic_offset, within +/- 1 mV), and its common-centroid layout by the project's own check,
checks/sa_symmetry.py (KLayout's Python module; `make test` runs it on each spec's GDS and needs
$PYTHON_EXE, or a python3 with the klayout module).

The EDP optimiser (lib/ashground/edp.tcl, doc/edp.md) finds the threshold that minimises the energy-delay
product over activity: with the reference design's inputs in the edp bench (row edp_threshold_shift), and
with the kit's devices and the extracted tile's line capacitance (views/netlist/<spec>/lines.tcl, `make
lines`) in a table that the tool prints with the sizes.

Stretch rows (gating nothing): write_trip_margin, critical_charge, active_array_current, area_per_bit and
data_retention_voltage. area_per_bit (the tile's area, and the goal area_per_bit_um2 for each of its 256
bits) and critical_charge (Q_m at 1 ps, from qcrit) have figures; the others wait for their benches and
stand in `signoff/pending`.

## Layout of the repository
`bin/` the entry point; `lib/ashground/` the package (spec.tcl, kit.tcl, mismatch.tcl, leakage.tcl, stability.tcl,
edp.tcl, size.tcl, netlist.tcl, benches.tcl, layout/*.tcl); `benches/` the command benches and post scripts (session.tcl holds
the ngspice pipe session that qcrit.tcl and saoffset.tcl share); `checks/` the project's own layout check;
`views/kit/` the kit fits;
`spec/` spec tables; `views/netlist/<spec>/` the LVS schematics as the tool writes them (committed, compared by
signoff's `rebuilt`); `signoff/` the configuration, the locked limits and the pending list; `tests/` tcltest
files and tests/faults/ the planted faults; `doc/` the review table and the engineering notes.

## Run log
Machine: this project's chip machine, 8 cores, 23 GiB. Each row names its command; times are wall clock
(`/usr/bin/time`). A benchmark, not a timed test.

### Issue 29, poly.7 in the bit cell (2026-12-26, commits 8f52719 and 0b84bb0)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| the kit's sky130A.lydrc with FEOL on (a copy outside the repository), ag_bitcell and ag_tile of each spec | `klayout -b -r COPY -rd input=GDS -rd report=FILE` | 2.9 s and 5.7 s a spec on one thread (2 poly.7 items in each cell before, none after) | - |
| drc, lvs, pex, rebuilt of both specs, twice (the second after `make lines`) | `signoff run signoff/ashground.toml -D spec=tile16x16 --only drc,lvs,pex,rebuilt` and `signoff/study_pullup.toml` | 6 s a spec (every item clean) | - |
| unit tests (458) | `tclsh tests/all.tcl` | 7 min 13 s wall (8 min 54 s user) | - |
| whole `.ci/run` on a clean clone of 0b84bb0 | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 35 min 49 s wall (10544 s user, 221 s sys: 179.4 core-min; 458 unit tests passed, 3 listed misses; both sign-offs OPEN on listed rows only: default spec 628 s and faults 963 s, study spec 437 s and faults 998 s, side by side). Exit 0 | 1.36 GB |
| whole `.ci/run` on a clean clone of 65c96c1 (documents, pending rows and misses since 0b84bb0) | the same | 35 min 18 s wall (10603 s user, 215 s sys: 180.3 core-min; 458 unit tests passed, 3 listed misses; both sign-offs OPEN on listed rows only: default spec 535 s and faults 1142 s, study spec 348 s and faults 1132 s; the standby figures at the -40 C points and at ss 125 C, the least onesided_weaker and the study's least charge_model_onesided as in the run of 0b84bb0 (the other figures not compared)). Exit 0 | 1.36 GB |

### Issue 26, documents of the sense amplifier's reset and the write order (2026-12-25, commit b3b7cc5)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| whole `.ci/run` on a clean clone of b3b7cc5 | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 44 min 24 s wall (13644 s user, 435 s sys: 234.6 core-min; 456 unit tests passed, 3 listed misses; both sign-offs OPEN on listed rows only: default spec 809 s and faults 1321 s, study spec 604 s and faults 1428 s, side by side). Exit 0 | 1.36 GB |

### Issue 18, column periphery (2026-12-25, branches merged up to commit 82bc119)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| drc, lvs, pex of both specs, the tile with its column periphery (2456 devices on the default) | `signoff run signoff/ashground.toml --only drc,lvs,pex -D spec=tile16x16 -j 4` and `signoff/study_pullup.toml` | 18 s, 11 s and 10 s a spec (every item clean) | - |
| write, one launch alone, extracted tile | `signoff sim signoff/ashground.toml write --corner ss --at temp=125 --at vdd=1.08` | 10.4 s wall (9.7 s user): 4.1 s netlist, 0.7 s operating point, 4.5 s transient (1.0 ns WL0, 1.63 um driver) | - |
| write, 30 points | `signoff sim signoff/ashground.toml write -j 3` | 136 s wall, 387 core-s (6.5 core-min) with the extraction | - |
| standby, one launch alone | `signoff sim signoff/ashground.toml standby --corner sf --at temp=-40 --at vdd=1.08` | 18.4 s (8.4 s of operating point), 14.6 s at ss 125 C (9.4 s before the periphery) | - |
| standby, 30 points | `signoff sim signoff/ashground.toml standby -j 3` | 290 s wall, 837 core-s (14.0 core-min) | - |
| latch, 30 points | `signoff sim signoff/ashground.toml latch` | about 2 s a corner (6 launches) | - |
| trip, one launch | `signoff sim signoff/ashground.toml trip` | 0.2 s | - |
| kit fixture with the drive curves at 15 points and the lvt precharge | the Makefile's generate command with maxjobs 3 | 863 s wall, 30.4 core-min (859 kB fixture) | - |
| whole sign-off of the study, side by side with the default's | `/usr/bin/time signoff run signoff/study_pullup.toml -j 4` (08:58) | 21 min 13 s wall, 2697 s user, 131 s sys (47.1 core-min): spec 428 s, faults 844 s (clamp_removed's patch did not apply, since mended) | - |
| unit tests (455) | `tclsh tests/all.tcl` | 334 to 395 s wall | - |
| whole `.ci/run` on a clean clone of f2ccb5e | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 37 min 56 s wall (11334 s user, 385 s sys: 195.3 core-min; 456 unit tests passed, 3 listed misses; both spec checks OPEN). FAIL: the default's faults check found clamp_removed catching nothing (standby_vxgnd has no figure at ss and tt -40 C without it), which no pending row named; the row was added after the run, and CI was not run again in this session | 1.36 GB |

### Issue 17, sense amplifier without the extraction's systematic offset, and resolved qcrit decisions (2026-12-25, branches merged after commit 387e69f)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| saoffset, 40 samples and the five corners without mismatch, first drawing with dummies over field | `signoff sim signoff/ashground.toml saoffset -D spec=tile16x16 -j 3` (03:41) | 118.7 s wall (340.3 s user, 6.5 s sys: 5.8 core-min) | - |
| saoffset without mismatch, final drawing (SAE on both sides and the centre) | `signoff sim ... saoffset -D spec=tile16x16 -j 3 --samples 0` (04:29) | +0.61 to +0.71 mV at the five corners | - |
| saoffset, 40 samples, final drawing | `signoff sim ... saoffset -D spec=tile16x16 -j 3` (04:33) | sa_offset 24.34 mV (mean +2.33, sigma 7.34 mV) | - |
| qcrit with resolved decisions, 30 points | `signoff sim signoff/ashground.toml qcrit -D spec=tile16x16 -j 3` (04:13), the study (04:15) | 97 s and 81 s wall (4.6 and 3.8 core-min) | - |
| unit tests (369) | `tclsh tests/all.tcl` | about 105 s wall | - |
| whole `.ci/run` on a clean clone of 854ece0 | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 19 min 29 s wall (4369 s user, 197 s sys: 76.1 core-min; 369 unit tests; spec checks 130 s and 124 s, faults checks 382 s and 411 s; both SIGNOFF OPEN) | 912 MB |
| whole `.ci/run` on a clean clone of 3a2c9bb (the symmetry check's classes share one base) | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 20 min 7 s wall (4487 s user, 199 s sys: 78.1 core-min; 369 unit tests; spec checks 132 s and 129 s, faults checks 393 s and 412 s; both SIGNOFF OPEN) | 912 MB |

### Issue 16, standby figures from the supply current (2026-12-25, working tree after commit 2695561)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| drc, lvs, pex and spec of the default (standby by the supply current at 30 points) | `signoff run signoff/ashground.toml -D spec=tile16x16 --only drc,lvs,pex,spec,rebuilt -v` (02:07) | 2 min 30 s wall (926 s user, 51 s sys); spec 149 s | - |
| the same for the pull-up study | `... -D spec=tile16x16_study_pullup ...` (02:10) | 2 min 41 s wall; spec 160 s | - |
| faults check of the study (six faults; the clean spec rerun on one job first, 946 s) | `signoff run ... -D spec=tile16x16_study_pullup --only faults -v` (02:13) | 21 min 4 s wall (2417 s user, 90 s sys) | 912 MB |
| faults check of the default (clean spec 881 s first) | `signoff run ... -D spec=tile16x16 --only faults -v` (02:34) | 18 min 9 s wall (1978 s user, 73 s sys) | 752 MB |
| each bench alone, both specs | `signoff sim signoff/ashground.toml BENCH -D spec=NAME -j 8` | standby 84 s and 67 s, snm 4 s, qcrit 47 s and 45 s, saoffset 59 s and 51 s wall (core-min in "CI budget") | - |
| unit tests (342) | `tclsh tests/all.tcl` | 94.6 s wall (100.7 s user, 4.4 s sys) | - |
| whole `.ci/run` on a clean clone of d355002 | `CI=true bash .ci/run` with PATH, PDK_ROOT and PYTHON_EXE only | 19 min 23 s wall (4659 s user, 186 s sys: 80.8 core-min; 342 unit tests; spec checks 137 s and 138 s, faults checks 346 s and 412 s; both SIGNOFF OPEN) | 912 MB |

With `--only faults` signoff reruns the clean spec check on one job before the faults, so those two runs
took longer than the faults check within a whole run.

### Review repairs and attempt 3 of the one-sided model (2026-12-24, working tree after commit 364c5b2)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| kit fit with the on-current tables (105 points, 4 ngspice at once) | `make kit` | 158.7 s (433 s user) | 81 MB |
| A_VT fixture through the shared job pool (unchanged) | `make mismatch` | 4.7 s | - |
| qcrit, 30 points of the default spec, model attempt 3 (one-sided search 1.0 to 1.5 s in Tcl) | `signoff sim signoff/ashground.toml qcrit -D spec=tile16x16 -j 4` | 2 min 18 s wall (469 s user) | 107 MB |
| qcrit, 30 points of the pull-up study, model attempt 3 | `signoff sim ... qcrit -D spec=tile16x16_study_pullup -j 4` | 2 min 26 s wall (497 s user) | 107 MB |
| unit tests (320) | `tclsh tests/all.tcl` | 98.5 s | - |
| whole `.ci/run` on a clean clone of 3421d76 (320 unit tests, both SIGNOFF OPEN; spec 179 s and 210 s, faults 555 s and 674 s; the footswitch fault's build still failed) | `CI=true bash .ci/run` | 29 min 3 s | 910 MB |
| whole `.ci/run` on a clean clone of 8a64a2e (the footswitch fault builds and runs; spec 226 s and 244 s, faults 689 s and 738 s) | `CI=true bash .ci/run` | 34 min 32 s | 910 MB |
| whole `.ci/run` on a clean clone of d9b6ba5 (text only since 8a64a2e; spec 253 s and 201 s, faults 642 s and 675 s) | `CI=true bash .ci/run` | 32 min 36 s | 910 MB |

### Issue 11, sense amplifier (2026-12-24, working tree after commit 23db849)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| A_VT fixture (4 types x 2 geometries x 200 devices, 4 ngspice at once) | `make mismatch` | about 5 s | - |
| saoffset, 40 samples with the decision at 100 ns (before it moved to 20 ns) | `signoff sim signoff/ashground.toml saoffset` | 5 min 14 s wall, 39 core-min | - |
| whole sign-off of the default spec with ag_sense_amp, saoffset and the sa_half_width fault | `signoff run signoff/ashground.toml -D spec=tile16x16 -v` | spec 183 s, faults 586 s | - |
| whole `.ci/run` on clean clones of a8dcde9 (issue 9) and 23db849 (issue 10), two specs | `CI=true bash .ci/run` | 15 min 21 s, 16 min 18 s | 910 MB |
| whole `.ci/run` on a clean clone of 38c8f70 (issue 11; 315 unit tests, symmetry check, both SIGNOFF OPEN; spec 206 s and 221 s, faults 596 s and 695 s) | `CI=true bash .ci/run` | 31 min 27 s | - |

### Issue 9, critical charge (2026-12-24, working tree after commit a79599f)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| qcrit, 30 points of the default spec (C_m run and six searches of 11 decisions a point, one ngspice session a case; the model's one-sided integration 0.6 to 1.7 s a search) | `signoff sim signoff/ashground.toml qcrit` | 67 s wall, 11 to 15 s a point | - |
| qcrit, 30 points of the pull-up study | `signoff sim ... qcrit -D spec=tile16x16_study_pullup` | 66 s wall | - |
| whole `.ci/run` on a clean clone of a79599f (issue 4: two specs; 192 unit tests, both SIGNOFF OPEN) | `CI=true bash .ci/run` | 15 min 46 s (faults 326 s and 317 s) | 910 MB |

### Issue 4, sizing and the pull-up study (2026-12-24, working tree after commit 5c85b3a)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| kit fit (105 points: 7 devices of both specs x 5 processes x 3 temperatures; 5 subthreshold, 2 saturation and 1 junction sweep each, 4 ngspice at once) | `make kit` | 186.5 s (8 min 36 s user) | - |
| sizing of M_X and M_y by the model | `bin/ashground-sizer SPEC --stage size` | 0.8 s default, 1.1 s study (5 ms a corner point) | - |
| whole sign-off of the default spec (SIGNOFF OPEN) | `signoff run signoff/ashground.toml -D spec=tile16x16 -v` | 7 min 9 s; spec 93 s, faults 335 s | 750 MB |
| whole sign-off of the pull-up study (SIGNOFF FAIL before its pending rows) | `signoff run ... -D spec=tile16x16_study_pullup -v` | 5 min 56 s; spec 81 s | 750 MB |
| schematic study, 30 standby points a candidate (9 candidates) | throw-away script in a scratch folder, 8 ngspice at once | about 50 s a candidate | - |
| whole `.ci/run` on clean clones of 62fb371, 3c06e92, 5c85b3a (one spec) | `CI=true bash .ci/run` | 6 min 15 s, 6 min 36 s, 7 min 9 s | 750 MB |

### Issue 4, leakage model (2026-12-24, working tree after commit 03ce2a9)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| kit fit (75 points: 5 devices x 5 processes x 3 temperatures, 5 sweeps each, 4 ngspice at once) | `make kit` | 78.7 s (243 s user) | - |
| leakage model, one corner point | `::ashground::leakage::standby` in tclsh | 4.7 ms (30 points 140 ms; fixture load 2 ms) | - |
| unit tests (161) | `tclsh tests/all.tcl` | 51.0 s (57.7 s CPU) | - |
| whole sign-off (SIGNOFF FAIL only on the stale pending row of leakage_model, removed since) | `signoff run signoff/ashground.toml -v` | 301 s (1051 s user, 58 s sys); spec 57 s, faults 243 s | 750 MB |

### Issue 8 (2026-12-24, working tree of commit 6d6b07f)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| unit tests (144; standby_sim.test runs one signoff sim and two ngspice decks) | `tclsh tests/all.tcl` | 58.2 s (64.8 s CPU) | - |
| whole sign-off (SIGNOFF OPEN) | `signoff run signoff/ashground.toml -v` | 351 s (1289 s user, 68 s sys) | 750 MB |
| drc, lvs, pex (ag_bitcell, ag_tile) | within the whole sign-off | 7 s, 4 s, 4 s | - |
| spec (standby and snm at 30 points each) | within the whole sign-off | 76 s | - |
| faults: clamp_removed, footswitch_wide, bitcell_pullup_open, bitcell_access_spacing, side by side | within the whole sign-off | 274 s (4 min 33 s, 2 min 56 s, 5 s, 7 s) | - |
| faults check of the first deck with the stop (0.6 V) but the default operating point | `signoff run ... --only faults` | stopped by hand after 27 min; clampless runs at -40 C took 4 to 10 min each | - |
| whole `.ci/run` on a clean clone of 6d6b07f (apt, 144 unit tests, make, signoff run: SIGNOFF OPEN; spec 64 s, faults 249 s) | `CI=true bash .ci/run` with an empty environment but PATH and PDK_ROOT | 6 min 15 s | 750 MB |

The standby deck now stops once a ground passes 0.5 V and runs its operating point by classic gmin stepping
(doc/standby.md, issue 8). A clean standby launch fell from about 17 s to 10 s (tt, -40 C, 1.2 V, one
ngspice run beside one other), because the direct iteration, which failed at 25 of 30 points after 100
iterations, is skipped.

### CI budget
CI must end within 60 min on 2 cores as well as on 8, so the budget is counted in core-minutes (user plus sys):
at most 110 in all, and no chain of runs that must follow one another longer than 25 min. Each bench's share
is the plan's (../shared/architecture.md, "Budgets"). The measured column is from issue 18: each bench by
`signoff sim signoff/ashground.toml BENCH -j 3` (its extraction included), the study from its own sign-off
beside the default's (08:58), and the whole from the CI run named below.

| bench or check | share (core-min) | measured, default; study (core-min) | state |
|---|---|---|---|
| unit tests | 2 | about 7 min wall (456 tests; standby_sim.test alone 2.4 min wall, 3.4 core-min) | over: listed in signoff/pending (ag:budget:unit_tests) |
| drc, lvs, pex | 2 | under 1 for both specs | within |
| standby (30 launches) | 4 | 14.0 (18.4 s a launch at sf -40 C, 8.4 s of it the operating point with 256 .ic nodes in 12,775 equations; 9.4 s before the periphery) | over: listed (ag:budget:standby) |
| snm (30 launches) | 1 | 0.35; 0.33 (issue 17) | within |
| qcrit (30 points) | 6 | 4.6; 3.8 (issue 17) | within |
| saoffset (40 samples) | 5 | 5.8 (default only since the study's own configuration) | over: listed (ag:budget:saoffset) |
| write (30 launches) | 4 | 6.5 (10.4 s a launch) | over: listed (ag:budget:write) |
| latch, trip | part of write's | under 0.5 together | within |
| read, pattern, Liberty | 10, 12, 10 | not built | steps 7 to 10 |
| faults of the default | 35 | in the whole below (the standby faults run 80 standby launches) | - |
| the study's array | 19 | 47.1 (whole sign-off of signoff/study_pullup.toml: standby 14, the three standby faults about 27) | over: listed (ag:budget:study_array) |
| whole `.ci/run` | 110 | 179.4 (35 min 49 s wall on 8 cores, 10544 s user, 221 s sys; CI run of 2026-12-26 on a clean clone of 0b84bb0, the same benches as issue 26's run of b3b7cc5, which took 234.6, and issue 18's of f2ccb5e, 195.3): the default's sign-off spec 628 s and faults 963 s, the study's 437 s and 998 s wall, side by side | over: listed (ag:budget:ci); on 2 cores it would pass 60 min, and each sign-off's spec and faults checks, which run one after the other, make a chain of 24 to 27 min against 25 |

### Issue 3 (2026-12-24; commit 2460853 for the CI run, the later rows on the working tree after it)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| make (size, netlist, layout of the default tile) | `make all` | 1.7 s (layout 1.3 s) | 76 MB |
| unit tests (117; standby_sim.test runs one signoff sim and two ngspice decks) | `tclsh tests/all.tcl` | 77.8 s | - |
| standby, one launch (one point, with the tile's extraction) | `signoff sim signoff/ashground.toml standby --corner ss --at temp=-40 --at vdd=1.08 -j 1` | 25.7 s (target 60 s) | 750 MB |
| snm, one corner (6 launches) | `signoff sim signoff/ashground.toml snm --corner tt` | 3.2 s | - |
| drc, lvs, pex (ag_bitcell, ag_tile) | within `.ci/run` | 9 s, 5 s, 5 s | - |
| spec (standby and snm at 30 points each) | within `.ci/run` | 97 s | - |
| faults (clean run, clamp_removed, footswitch_wide) | within `.ci/run` | 1200 s | - |
| whole `.ci/run` on a clean clone (apt, unit tests, make, signoff run: SIGNOFF OPEN) | `CI=true bash .ci/run` | 23 min 18 s | 750 MB |

With rc parasitics on ag_tile the standby launch took about 2 min (the operating point alone 75 to 105 s);
signoff/ashground.toml extracts ag_tile with capacitance only (doc/standby.md).

Areas (the CI run of 0b84bb0, 2026-12-26, and the drawn pitch in build/tile16x16/geometry.tcl):
| cell | drawn pitch | signoff figure |
|---|---|---|
| ag_bitcell | 3.28 x 6.695 um = 21.96 um^2 | ag_bitcell.area_um2 = 24.075 |
| ag_tile, with its column periphery | 69.36 x 198.17 um = 13745 um^2 | ag_tile.area_um2 = 13779 (area_per_bit_um2 53.822; the study's tile 13802) |

### Issue 2 (2026-12-24, commit 0c97597 plus the working tree of that session)
| stage | command | time | peak memory (largest process) |
|---|---|---|---|
| make (size, netlist, layout of the default tile) | `make all` | 0.8 s (layout 0.5 s) | 73 MB |
| drc (Magic and KLayout, ag_bitcell and ag_tile) | `signoff run signoff/ashground.toml --only drc` | 4.6 s | 407 MB |
| lvs | `signoff run ... --only lvs` | 2.7 s | 139 MB |
| pex | `signoff run ... --only pex` | 7.6 s | 173 MB |
| whole signoff run | `signoff run signoff/ashground.toml` | 8.6 s (SIGNOFF OPEN) | 404 MB |
| unit tests | `tclsh tests/all.tcl` (84 passed, 0 failed) | 20.5 s | - |
| make test | `make test` | 28.7 s | 409 MB |

Areas then: ag_bitcell 2.49 x 4.175 um = 10.40 um^2 drawn, 11.782 um^2 signoff's figure; ag_tile 45.59 x
66.80 um = 3045.4 um^2 drawn, 3073.6 um^2 signoff's figure. signoff's figure is larger than the drawn pitch;
the drawn pitch is the cell's abutment box.
