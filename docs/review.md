# Review table: the design review's findings and what shows each

Source: ../shared/design-review.md (DR-1 to DR-13). One line per finding: the test or run that shows it, or
"open" with the issue or step of the plan that will. Updated with each issue; this state: issue 3 (standby and hold).

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR-1 | lvt pull-ups leak 10^2 to 10^4 x the pull-downs; ratio may miss 4 x; M_X fault catches nothing | standby at 30 points on the extracted tile and three recorded attempts (docs/standby.md): least ratio 1.062, 1.083, 1.147 x; row in signoff/pending with its best figure; the M_X fault (footswitch_wide) is planted and run, and stands pending because the row fails without it; pull-up study: issue 4 | unmet, recorded (issue 3); study open (issue 4) |
| DR-2 | default gmin 1e-12 S swamps cold leakage | gmin 1e-18 S in standby.sp, snm.sp and the kit-fit decks; tests/standby_sim.test standby-dr2-1: figures move 0.033 % between 1e-18 and 1e-16 S at ss, -40 C, 1.08 V; lib/ashground/kit.tcl refuses sweep points under 100 x gmin x V_DS (tests/kit.test) | shown (issues 3, 4) |
| DR-3 | `.op` lands latches on the metastable point; short transients leave VXGND unsettled | standby starts from `.ic` held through the operating point (no bare `.op`); settle check (C dV/dt under 1 % of I(VSSA)) in benches/standby_post.tcl with tests/standby.test settle cases just past 1 %; settle_pct printed at every point, 0.013 % at ss, -40 C, 1.08 V | shown (issue 3) |
| DR-4 | under a layout fault only top-cell labels are probed | every storage node labelled in ag_tile's top cell with its flat name (q_p<p> for the probed cells), vxgnd<p> labelled; data_errors always printed; the clamp fault (clamp_removed) caught in signoff's faults check, see the README's run log | shown (issue 3) |
| DR-5 | first read after standby starts from a raised ground | bitline_differential from the standby start: plan step 7 | open (step 7) |
| DR-6 | searches that never bracket, clipped offsets, crossing measures | unit tests of the qcrit and saoffset searches: plan steps 3, 5 | open (steps 3, 5) |
| DR-7 | C_m with zero AD/AS is 24 % low; model V_XGND 2 x off | AD/AS/PD/PS written in every schematic, equal to Magic's extraction of the drawn cell: tests/netlist.test netlist-bitcell-1; C_m from the extracted netlist and the hand calculation: plan step 3 | AD/AS built; rest open (step 3) |
| DR-8 | views of an undrawn macro; hd Liberty delays 2.2 to 2.9 x fast | plan steps 8, 10 | open (steps 8, 10) |
| DR-9 | write-then-read leaves DOUT at the value read | read bench, plan step 8 | open (step 8) |
| DR-10 | no pattern row; hours per corner at 10 ps | locked rows pattern_* stand in signoff/pending; pattern bench: plan step 9 | open (step 9) |
| DR-11 | Liberty at 30 points is 33 to 100 core-hours | digest check and its tests: plan step 10 | open (step 10) |
| DR-12 | faults rebuild everything | fault builds are `make layout netlist` (one tool run, about 1 s); faults check time in the README's run log | shown (issue 3) |
| DR-13 | one standby deck for four rows; read 2 to 4.5 min a launch | one standby deck for standby_leakage_ratio, standby_vxgnd, standby_data_kept (leakage_model when the model exists); per-launch time in the README's run log; read: step 8 | standby shown; read open (step 8) |
