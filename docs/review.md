# Review table: the design review's findings and what shows each

Source: ../shared/design-review.md (DR-1 to DR-13). One line per finding: the test or run that shows it, or
"open" with the issue or step of the plan that will. Updated with each issue; this state: issue 2 (central cells).

| id | finding (short) | shown by | state |
|---|---|---|---|
| DR-1 | lvt pull-ups leak 10^2 to 10^4 x the pull-downs; ratio may miss 4 x; M_X fault catches nothing | the specified parts are drawn (ag_bitcell: pfet_01v8_lvt 0.42/0.35 um pull-ups; tests/netlist.test netlist-bitcell-1, LVS in `signoff run`); the standby run at 30 points and the three attempts: issue 3; the pull-up study: issue 4 | open (issues 3, 4) |
| DR-2 | default gmin 1e-12 S swamps cold leakage | gmin test of the standby figures at ss, -40 C, 1.08 V: issue 3; kit fits refusing points under 100 x gmin x V_DS: issue 4 | open (issues 3, 4) |
| DR-3 | `.op` lands latches on the metastable point; short transients leave VXGND unsettled | settle-check unit test and the run at ss, -40 C, 1.08 V: issue 3 | open (issue 3) |
| DR-4 | under a layout fault only top-cell labels are probed | q_p<p>, qb_p<p> and vxgnd<p> labelled in ag_tile's top cell and named so in its schematic (probed cell written flat): tests/netlist.test netlist-tile-1, LVS of ag_tile in `signoff run signoff/ashground.toml`; the clamp fault caught by value: issue 3 | labels built; catch open (issue 3) |
| DR-5 | first read after standby starts from a raised ground | bitline_differential from the standby start: plan step 7 | open (step 7) |
| DR-6 | searches that never bracket, clipped offsets, crossing measures | unit tests of the qcrit and saoffset searches: plan steps 3, 5 | open (steps 3, 5) |
| DR-7 | C_m with zero AD/AS is 24 % low; model V_XGND 2 x off | AD/AS/PD/PS written in every schematic, equal to Magic's extraction of the drawn cell: tests/netlist.test netlist-bitcell-1; C_m from the extracted netlist and the hand calculation: plan step 3 | AD/AS built; rest open (step 3) |
| DR-8 | views of an undrawn macro; hd Liberty delays 2.2 to 2.9 x fast | plan steps 8, 10 | open (steps 8, 10) |
| DR-9 | write-then-read leaves DOUT at the value read | read bench, plan step 8 | open (step 8) |
| DR-10 | no pattern row; hours per corner at 10 ps | locked rows pattern_* stand in signoff/pending; pattern bench: plan step 9 | open (step 9) |
| DR-11 | Liberty at 30 points is 33 to 100 core-hours | digest check and its tests: plan step 10 | open (step 10) |
| DR-12 | faults rebuild everything | the tool runs only the stages named (`make layout netlist` redoes layout and netlist); the faults check time: issue 3 | stages built; time open (issue 3) |
| DR-13 | one standby deck for four rows; read 2 to 4.5 min a launch | standby per-launch time in the README's run log: issue 3 | open (issue 3) |
