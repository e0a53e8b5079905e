Design review table
===================

Three reviews are on record. The first (DR-1 to DR-13, ../shared/design-review.md) was made of the plan
before any code, and short ngspice probes on throw-away decks backed several of its findings. The second
(cases 1 to 4, issue 6) came from reading the plan and the specification, and none of its cases was
simulated. The third (DR-14 to DR-21, the second review of ../shared/design-review.md) ran the project as
built at 2695561 against second simulations written apart from its benches, and read the changed plan. This
table gives, for each finding and case, the failing case, its severity, the fix taken or the reason for none,
and the test or run that covers it. Where nothing covers it yet, the entry says "open" and names the step of
the plan's order of work or the issue that will build the cover. The entries below stand as of issue 18, and
issue 26, a report filed from transients on the extracted cells, adds one. The table is read by people and
used by no command.

The reference design is "Low Power-High Performance Embedded SRAM Circuit Techniques with Enhanced Array
Ground Potential", cited by section and equation. The standby figures and the three attempts on
standby_leakage_ratio are in doc/standby.md.

Severity
--------
- High: a row of the specification would read wrong, or a fault would pass unseen.
- Medium: no row reads wrong, but a view given to the user would be wrong, or CI or a session would overrun
  its time budget.
- Low: the cost is time or effort within the budgets, and no figure is wrong.

None of the entries below is rated low.

First review: DR-1 to DR-13
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The pfet_01v8_lvt 0.42/0.35 um pull-ups leak 2.44 nA at tt, 27 C against 1.3 pA for the lvt pull-down,
       10^2 to 10^4 times more at every corner but sf. The reference design assumes the opposite (its Table 1
       and section IV), and the raised ground cuts the pull-up's leakage only by DIBL (to 1.75 nA at 0.4 V).
       A 32-cell probe gave a ratio of 1.1 to 3.7 x at 28 of 30 points against the 4 x limit.

       Because the footswitch's off current is a small part of I(VSSA) (M_X from 4 to 40 um moves it by under
       0.1 %), the M_X fault catches nothing. A footswitch of one finger (2.00/0.15 um, not four) also
       survived a review's random draw of three mutations (seed 1798103141), because no row sees M_X's
       on-resistance.
     - High
     - The limit stays. The row is measured and, after three recorded attempts within the specified parts,
       printed with its best figure. The least ratios were 1.062, 1.083 and 1.147 x, and 14 clamp designs
       swept on the schematic gave least ratios of 1.06 to 1.55 x. The pull-up study's variant
       (spec/tile16x16_study_pullup.tcl: pfet_01v8 pull-ups, an nfet_01v8 diode clamp) reads 5.537 x or more at
       -40 and 27 C wherever its bench converges, but by the supply current only 1.854 to 3.07 x at ss, fs and
       tt, 125 C, where junction leakage bounds it (DR-14, doc/study_pullup.md). The leakage model has the pull-up term, with DIBL
       fitted over the standby range of V_SD, and the junctions (doc/leakage.md).

       The M_X fault (tests/faults/footswitch_wide.patch) is planted and runs on both specs. On the study it
       catches nothing, because the ratio is unmet at 125 C and has no figure at four cold points there
       (DR-19). From issue 10 to
       3421d76 its build failed, because the patch widened M_X in size.tcl and the sizer's EDP printout found
       no kit fit at 20 um. The patch now widens M_X where layout.tcl and netlist.tcl take the sizes.
     - Standby at 30 points on the extracted tile, one signoff spec run an attempt (spec1, spec2 and spec3
       in doc/standby.md). The best figure, 1.147 x at fs, 125 C, 1.08 V, stands in signoff/pending
       (ashground-tile16x16:spec:standby_leakage_ratio). The study's sign-off, `-D
       spec=tile16x16_study_pullup`, in `make test`.

       Faults check of issue 3: with footswitch_wide the least ratio read 1.150 x against 1.147 x, and the
       fault stands in signoff/pending (ashground:faults:footswitch_wide).

       leakage_model passes at all 30 points, -2.578 to +5.015 % (doc/leakage.md).

       Open: the pull-up study and sizing by the model (issue 4). The one-finger footswitch stands in
       signoff/pending against the read bench (step 8), which must see it.
   * - DR-2
     - ngspice's default gmin of 1e-12 S is as large as the leakage at -40 C. One nfet_01v8_lvt at ss,
       -40 C, 1.08 V reads 1.09 pA with it and 0.010 pA at 1e-18 S, and the ratio changes from 3.65 x to
       1.73 x.
     - High
     - gmin is 1e-18 S in benches/standby.sp, benches/snm.sp and the kit-fit decks. lib/ashground/kit.tcl
       refuses sweep points under 100 x gmin x V_DS and never uses them.
     - tests/standby_sim.test standby-dr2-1, at ss, -40 C, 1.08 V. The figures moved by 0.033 % at most
       between 1e-18 and 1e-16 S (limit 1 %).

       tests/kit.test kit-4.1 to kit-4.4 cover the refused points (issues 3 and 4).
   * - DR-3
     - An ``.op`` with ``.nodeset`` lands the latches on the metastable point (Q = QB = 1.0 V, 38 times the
       settled current). A fixed short transient leaves VXGND unsettled at -40 C, where the time constant is
       about 1 to 10 ms, so I(VSSA) carries C dV/dt and the ratio can go negative.
     - High
     - The standby deck has no bare ``.op``. It starts from ``.ic`` of every cell's high node, held through
       the initial operating point, so the raised phase starts at its DC balance. A figure is printed only
       if C \|dV/dt\| is under 1 % of the supply current at the end of both phases, and settle_pct is printed at every
       point.

       The transient stops once any VXGND<p> passes 0.5 V (ngspice ``stop when``). A stopped run withholds
       leak_ratio and settle_pct. The operating point runs classic gmin stepping, then source stepping, then
       ngspice's transient fallback, and the clean figures equal those of the default path at all 30 points
       (doc/standby.md, issue 8).
     - tests/standby.test standby-settle-1 to standby-settle-7 (just under and just past 1 %, raised and
       grounded, the greater share in both orders) and standby-stop-1 to standby-stop-7.

       settle_pct read 0.013 % at ss, -40 C, 1.08 V (signoff sim).
   * - DR-4
     - Under a layout fault signoff probes only the labels of the top cell. A data check on an unlabelled Q
       or QB becomes an error, and an error is no catch. The clamp fault was the case in point.
     - High
     - Every storage node is labelled in ag_tile's top cell with its flat name (xr<r>c<c>_q, and
       q_p<p>/qb_p<p> for the probed cell of each pair), and vxgnd<p> is labelled. data_errors is always
       printed, and standby_data_kept is a locked row.

       When the deck stops at 0.5 V, benches/standby_post.tcl prints data_errors at the stop and the vxgnd of
       each ground past 0.5 V. That value is where the ground had reached, a lower bound, and it fails
       standby_vxgnd by value.
     - tests/standby.test standby-data-1 to standby-data-3 and standby-stop-1 to standby-stop-7.
       tests/netlist.test netlist-tile-1 covers the probed cell's flat names.

       The clamp fault (tests/faults/clamp_removed.patch) is caught by value at 30 of 30 points in signoff's
       faults check: vxgnd 0.554 to 1.128 V, every run stopped at 1.06 ns, 4 min 33 s (whole run of issue 8,
       doc/standby.md). At -40 C the printed value is the state of ngspice's transient fallback, 54 mV over
       the stop at ss, -40 C, 1.08 V.

       Faults check of issue 3, before the stop: vxgnd 0.959 to 1.113 V at 12 of 30 points (limit 0.40 V),
       figures withheld at the other 18 (settle_pct 2.9 to 3.8e4 %), and data_errors 4 to 8 of 8 probed cells
       at all 30 points.
   * - DR-5
     - The first read after standby starts with VXGND up to 0.40 V. That gives about 40 mV less bitline
       differential at ss, -40 C, 1.08 V than a read that follows a write, and a replica sized on the easy
       case leaves 10 to 30 mV.
     - High
     - The read bench starts from standby. The replica cells have their own footswitch and clamp, switched
       with every access.
     - Open: bitline_differential at 30 points from the standby start, with the replica column (step 7).
   * - DR-6
     - A bisection that never brackets prints the end of its range, and a ratio of 1.000 passes
       onesided_weaker. A clipped offset shrinks 3 sigma. A crossing measure fails on a metastable latch and
       voids the run.
     - High
     - The bracket comes from the model (C/4 to 4C). Both ends are simulated first, and nothing is printed
       unless they decide differently. Bisection runs in log C_n to 1 % over a fixed count of steps. Each
       decision is the sign of v(q) - v(qb) at a fixed time, never a crossing. The offset range is
       +/- 200 mV.
     - benches/qcrit.tcl searches as written here, with the decision 400 ns after the noise
       (doc/stability.md). tests/qcrit.test: a made-up monotone decision found to 1 %, brackets whose ends
       decide alike print nothing and fail (both senses). The model's own search
       (::ashground::stability::cn_regenerating) also decides both ends first (tests/stability.test
       stability-4.3).

       benches/saoffset.tcl searches +/- 200 mV the same way, to 0.5 mV in 10 halvings, deciding by the sign
       of v(OUTP) - v(OUTN) 20 ns after SAE. tests/saoffset.test: an offset of 150 mV, beyond the old
       +/- 100 mV range, is measured, and brackets whose ends decide alike print nothing (doc/sense_amp.md).
   * - DR-7
     - At dt = 1 ps the reference design's eq. 19 (section IV) comes down to C_m dV_m / V_XGND. C_m with zero
       AD/AS is 1.91 fF against 2.51 fF with the drawn diffusion (24 % low), and a model V_XGND of 0.21 V
       against the deck's 0.40 V is 2 x off.
     - High
     - AD/AS/PD/PS are written in every schematic, equal to Magic's extraction of the drawn cell. The qcrit
       bench measures C_m (10.1 to 13.4 fF with the wiring) and the coupling C_qqb on the extracted netlist,
       and V_XGND is 0.40 V in both the deck and the model.
     - tests/netlist.test netlist-bitcell-1 holds the AD/AS/PD/PS that Magic extracted. It found the q
       region's perimeter wrong for a pull-down width other than twice the access width, which was fixed.
       tests/stability.test stability-3.0 balances the printout at tt 27 C 1.2 V by hand from its extracted
       C_m and C_qqb (tests/fixtures/qcrit_tt_27_1.2.txt); a factor of 2 in C_m fails it.
   * - DR-8
     - LEF, Liberty and Verilog described a macro of controller and tile that is never drawn. The hd
       Liberty covers only 1.28 to 1.95 V, so the controller's delays taken from it are 2.2 to 2.9 x too fast
       at 1.08 to 1.2 V.
     - High
     - The views describe ag_tile as drawn, and the controller ships as RTL. Its bench delays come from
       transistor-level runs of the kit's sky130_fd_sc_hd netlists at each corner point, committed as a
       fixture.
     - Open: a second simulation of one hd gate chain at ss, 125 C, 1.08 V against the delay the model uses
       (step 8 and step 10).
   * - DR-9
     - A read bench that writes and then reads leaves DOUT already at the value read, so t_access has no
       edge to time.
     - High
     - The read bench reads a cell of the opposite value first and then the far cell, and checks DOUT. The
       worse of reading 0 and reading 1 is printed.
     - Open: the read bench prints both figures and the DOUT check (step 8).
   * - DR-10
     - No row was named pattern.errors, so signoff would never run the pattern test. At a 10 ps step it
       takes hours a corner.
     - High
     - The specification now has the locked rows pattern_typical, pattern_slow and pattern_fast. The bench
       runs 176 self-timed cycles at a 100 ps maximum step with KLU, in at most 20 min a point.
     - The three rows stand in signoff/pending (ashground:spec:pattern_typical, pattern_slow,
       pattern_fast).

       Open: the pattern bench and its measured time per point (step 9).
   * - DR-11
     - Liberty at 30 points plus signoff's re-simulation of the arcs costs 33 to 100 core-hours. On 2 cores
       each corner's session times out.
     - Medium
     - Liberty is kept out of ``make`` and CI but for three points. It is built in the background with the
       extracted netlist's sha256 in its first line, and a stale digest fails ``make test``.
     - Open: unit tests of the digest check (match, stale, missing), and CI running ``--only liberty`` on
       every file and the arcs at three points (step 10).
   * - DR-12
     - Faults re-run whole rows and, with ``make`` as their build, re-characterise and refit in each copy.
     - Medium
     - Fault builds are ``make layout netlist`` (one tool run, about 1 s), or ``make layout`` for the two
       bit-cell faults. The kit fit is a committed fixture and is never redone in a copy. The rows are still
       judged at every point, because judging a row at one point with ``signoff sim`` would wrap a check that
       signoff makes.
     - Faults check of issue 3: 1200 s within ``.ci/run`` (README's run log), and 19 min 21 s in the faults
       run of doc/standby.md, of which an estimated 16 min were the clamp fault's collapsing arrays. With
       the stop at 0.5 V and the gmin-stepping operating point the faults check took 274 s for four faults
       (README's run log, issue 8).

       Of the two bit-cell faults, tests/faults/bitcell_pullup_open.patch (the pull-up drain contact on Q left
       out of the layout) fails lvs. tests/faults/bitcell_access_spacing.patch (the pull-down diffusion
       0.05 um from the left access gate's poly over field, under poly.4's 0.075 um) fails drc, found by
       Magic's rules.
   * - DR-13
     - Standby and a separate leakage-model bench would simulate the same 30 tile points twice. A read
       timed as a write followed by a read costs 2 to 4.5 min a launch.
     - Medium
     - One standby deck serves standby_leakage_ratio, standby_vxgnd and standby_data_kept, and will serve
       leakage_model (issue 4). ag_tile is extracted with capacitance only, because
       the rc netlist's operating point alone took 75 to 105 s. The read bench starts from stored data and
       runs one cycle at a 20 ps maximum step.
     - Standby: one launch at ss, -40 C, 1.08 V took 25.7 s against the 60 s target (README's run log,
       issue 3).

       Open: the read bench's time per launch (step 8).

Second review: cases 1 to 4
---------------------------

None of the parts involved (replica column, controller and decoder, row periphery, client block) is built
yet, so no simulation can show these cases. Each case was read against the plan and stands in
signoff/pending as a rule for the part that will carry it, keyed ``ag:case6-N``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Case
     - Failing case
     - Severity
     - Rule
     - Covered by
   * - 1
     - A quick second read starts the replica low and the new pair high. After standby every ground sits
       near its standby value (0.28 to 0.32 V in the standby run of issue 3). A read of row 0 grounds pair 0
       and the replica. An immediate read of row 15 then starts with pair 7 still raised while the replica
       is already low, so SAE can fire before pair 7's cell has given its swing. The checkerboard read bench
       can hide this, because reading row 14 first grounds pair 7.
     - High
     - The wordline rises only after the ground of the selected pair and that of the replica have been
       discharged. The read bench makes its first read in another pair, so that the timed read starts from a
       standby ground.
     - Open: ag:case6-1, with the replica column and the read bench (step 7).
   * - 2
     - Writes end on a read-timed SAE. The cycle ends on SAE, timed for a 50 mV read swing, and nothing
       sizes the time a write needs to swing a bitline fully and flip the cell. The pattern rows write at
       only three points.
     - High
     - Writes get a minimum wordline time, sized apart from SAE. A binding project row writes both values
       through the ports and reads the stored cell at all 30 points.
     - Open: ag:case6-2, with the controller and the pattern bench (step 8 and step 9).
   * - 3
     - A row select left high keeps one pair grounded in standby. If the footswitch follows a row select
       that the controller leaves decoding the last address, one pair stays grounded through standby. A
       tile at exactly 4 x then leaks 7 x 0.25 + 1 = 2.75 pair units in standby instead of 2, a ratio of
       2.9 x. The
       standby bench drives the tile without the controller and would not see it.
     - High
     - The controller holds every row select low outside a cycle, and the footswitch follows the row
       select.
     - Open: ag:case6-3. The controller's bench must check that every select is low after an access with
       the address held (step 8).
   * - 4
     - There is no timing data for the client's controller gates at the tile's supply. The kit's hd Liberty
       covers 1.28 to 1.95 V with no sf, fs or 125 C (DR-8). A client block timed with it at the tile's 1.08
       to 1.2 V would use delays from another supply, and gates at 1.28 V would need level shifters that no
       bench simulates.
     - Medium
     - The controller shares the tile's VDD. Liberty of the allowed hd cells is written from the planned gate
       simulations at the tile's corner points, and the client block is timed with it.
     - Open: ag:case6-4, with the views and the client block (step 10 and step 11).

Third review: DR-14 to DR-21
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-14
     - standby_leakage_ratio was taken from I(VSSA), but at 125 C the junctions of the array's n+ diffusions
       leak to the substrate (VSS), past VSSA. One pair of the pull-up study, flat DC: 1.86 x by the supply at
       ss and fs, 125 C, 1.08 V against 26 to 80 x by I(VSSA). With the specified parts the two agree within
       4 %.
     - High
     - The standby deck measures the supply current in both phases, as the sum of the returns through VSSA,
       VSS and the wordlines, each on its own source (the Vdd branch itself carries a numerical error of
       picoamperes at cold points, doc/standby.md). leak_ratio is supply current grounded over raised;
       i_standby_raised_pa_bit, i_standby_grounded_pa_bit and leak_ratio_vssa are printed beside it. The
       settle check compares C |dV/dt| with the supply current. The leakage model predicts both supply
       currents with the junctions to VSS and prints its hot-corner bound, leak_ratio_bound (doc/leakage.md).
     - tests/standby_supply.test: the bench's supply ratio at fs, 125 C, 1.08 V on the study against a flat
       pair written from the committed schematics, 1.86 x against 1.86 x (I(VSSA) 26.15 x against 26.14 x),
       bound 10 %. tests/standby.test standby-1 to 6, standby-settle-1 to 7, standby-bad-6 to 8.
       tests/leakage.test leakage-6.1 to 6.5 (the supply currents and the bound by hand).

       Both specs re-run at 30 points (doc/standby.md, doc/study_pullup.md): the default's least ratio stays
       1.147 x, the study's falls to 1.854 x at ss, 125 C, 1.08 V, under its bound of 2.10 x. leakage_model
       is met on the default (-0.01 to +5.02 %) and at the study's 26 converged points (-24.91 to +9.42 %).
   * - DR-15
     - sa_offset's 31.07 mV holds a systematic offset of 14.3 mV (10.4 mV on the schematic) that the drawn
       cell does not have, because Magic gives no source area to a centre dummy whose drain and source are one
       net.
     - High
     - The dummies of the input and latch-nfet rows are poly over field, 0.075 um (poly.4) from the
       diffusion, and every X1, X2, OUTP and OUTN column ends an island 0.14 um past its contacts, so no
       finger has drain and source on one net and the extraction carries the drawn diffusion (X1 and X2
       10.6456 um^2 and 78.28 um of nfet diffusion each, OUTP and OUTN 8.9040 um^2 and 64.72 um). The bench
       prints the systematic offset (a run without mismatch, searched to 0.05 mV), judged by the project
       row sa_systematic_offset within +/- 1 mV at the five corners.

       The wiring's own offset was then balanced: SAE runs on metal2 down both sides of the cell and the
       centre, fed by a metal1 strap under the precharge row, because a centre track alone sees the N2 gates
       (OUTN) of both halves from 0.41 um and OUTP only from further out; INN's gate contact stands as far
       from its fingers as INP's. The systematic offset fell from 14.3 mV to +0.61 to +0.71 mV at the five
       corners, about 0.3 mV inside the limit at ff.
     - checks/sa_symmetry.py ``--nodes`` compares the drawn diffusion area and perimeter of X1/X2 and
       OUTP/OUTN and fails a gate with one of them on both sides (tests/sa_symmetry.test sa-8.1 to 8.4, one
       column more on either net; sa-7.1 to 7.3 the dummies over field). tests/saoffset.test
       saoffset-systematic-1 to 4 (the new figure, just past 1 mV in both senses, missing or garbled).
       saoffset runs of 2026-12-25 04:29 and 04:33 on the final drawing: systematic offset +0.61 to
       +0.71 mV at the five corners, sa_offset 24.34 mV (mean +2.33, sigma 7.34 mV) over 40 samples. The
       sa_half_width fault is judged in signoff's faults check (README's run log).
   * - DR-16
     - qcrit decides at 400 ns with |v(q) - v(qb)| of 4 to 37 mV of a 680 mV swing at ss, -40 C.
     - High
     - A decision counts only once \|v(q) - v(qb)\| has reached half of VDD - V_XGND. The bench looks one
       regeneration time constant tau after the noise and after each of up to 15 extensions of one tau, in
       one transient stopped and resumed at each look. tau comes from the cell's conductances at its
       metastable point with the measured C_m and C_qqb and the model's C_n (0.71 ns to 1.51 us on the
       default spec, 23 ns to 0.80 ms on the study). A middle decision still open at 16 tau ends its search
       there, printed as such and counted in searches_unresolved; an open end fails the search.
     - tests/qcrit.test qcrit-decision-1 and 1b, qcrit-session-1 to 7 (the 15th extension and one past it,
       garbled output), qcrit-search-3 and 4, qcrit-report-4, qcrit-tau-1 to 3, and qcrit-tau-sim-1 (tau by
       the equation within 25 % of a simulated growth at ss, -40 C, 1.08 V and ff, 125 C, 1.2 V; 4 to 13 %
       long).

       qcrit runs of 2026-12-25 04:13 and 04:15 (both specs, 30 points): no search ended unresolved, every
       decision taken at \|v(q) - v(qb)\| of 0.341 V or more. The study's sf, -40 C, 1.08 V, 1 ps value moved
       from -22.68 to -13.37 %, because the old 400 ns decision came long before the cell resolved.
   * - DR-17
     - From step 6 one VDD pin would feed the periphery too, whose leakage is the same in both states: about
       39 pA of it moves leak_model_error by 25 % on the study.
     - High
     - Closed in issue 18. VDDA feeds the cells, the clamps' nwells and the precharge; VDDP the write drivers,
       sense amplifiers and output latches (doc/periphery.md). The standby figures are I(VDDA), read with
       every source moved down by VDD so that the supply nodes sit at 0 V, where the branch current is
       free of the picoampere rounding that it carries at VDD (doc/standby.md). I(VDDP) is printed beside
       them, and a supply check (I(VDDA) + I(VDDP) against the returns, within 5 %) withholds the figures
       otherwise. The leakage model carries the write drivers' off current on the bitlines (doc/leakage.md).
     - tests/standby_supply.test: one pair with the 16 columns of periphery and the periphery alone, flat
       from the committed schematics, DC operating points, study fs, 125 C, 1.08 V: 1.857 x flat against
       1.845 x on the bench deck (bound 10 %), I(VDDP) 1.479 uA in both. tests/standby.test standby-check-1
       and 2 (the supply check just past 5 % in both orders). Extracted tile, default sf, -40 C, 1.08 V:
       I(VDDA) 2.364 pA raised against returns of 2.500 pA less I(VDDP) 0.150 pA (supply check +0.57 %);
       the VDDA branch read at VDD gave -0.144 pA there.
   * - DR-18
     - A replica grounded by the last access against a pair still raised gives 10 to 30 mV less bitline
       differential on a quick second read.
     - High
     - Open: steps 6b and 7 (the wordline waits for its pair's discharged ground; the read bench times the
       quick second read).
     - Open: issues 19 and 20.
   * - DR-19
     - The M_X fault had no passing row on either spec, so it caught nothing anywhere.
     - High
     - The gating project row standby_ratio_cool (the same figure and 4 x bar at -40 and 27 C) and a second
       fault entry of the same patch, footswitch_wide_cool, that must fail it. The locked row's entry stays,
       pending with its reason.
     - Faults check of both specs (README's run log). On the default the cool row is unmet (least 1.253 x),
       so neither entry can catch. On the study the cool row has no figure at four cold points (operating
       point, doc/study_pullup.md), and at the 16 others the fault moves the least ratio from 5.537 x to
       5.522 x (fs, 27 C, 1.08 V): the nfet diode clamp carries the raised ground's current, and a footswitch
       ten times wide adds little to it. Both entries stand in signoff/pending with these figures.
   * - DR-20
     - The CI budget left out the Liberty arcs and took the pattern bench at half its time; 200 core-min would
       take about 58 min on 8 cores and 100 on 2.
     - Medium
     - At most 110 core-min and no chain over 25 min; a share per bench.
     - README, "CI budget": each bench's share beside its measured core-min (user plus sys) of this issue's
       runs and CI run.
   * - DR-21
     - standby_data_kept judged a cell by the sign of Q - QB alone, and counted a cell with Q 1.173 V and QB
       1.200 V over a 1.081 V ground as kept. The same random draw's survivor, access devices at 0.84/0.15 um,
       passed every check because nothing reads or writes yet.
     - High
     - A cell is kept only when its nodes are at least (VDD - V_ground) / 2 apart, the right one high, in both
       phases and at a stopped run's last point. The survivor stands in signoff/pending until the read rows
       see it.
     - tests/standby.test standby-data-4 to 8 (just past the bound in both senses, raised, grounded and at
       1.08 V) and standby-stop-8 (the review's cell). Both specs re-run at 30 points: no probed cell lost
       where the operating point converges.

       Open: ag:survivor:access_wide against the read rows (issue 20).

Report of issue 26
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I-26
     - The documents said the outputs stay high while SAE is low and gave no SAE or WEN timing; a short SAE
       pulse, or a wordline raised with WEN, reads or writes wrong.
     - Medium
     - doc/periphery.md, doc/sense_amp.md corrected
     - Open: ag:timing:sense_amp

Report of issue 29
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 28 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I-29
     - Issue 29 reports poly.7 (source/drain under 0.25 um) twice in ag_bitcell and 512 times in ag_tile on
       both specs, from KLayout; the kit's sky130A.lydrc with its FEOL rules on found the same two regions
       here (0.205 um between the pull-down diffusion's step and each pull-down gate). signoff's DRC (Magic
       and sky130A_mr.drc) reports none.
     - High
     - ag_bitcell: 0.325 um between each access gate and pull-down gate, cell 3.28 um wide; the sizer redrew
       the precharge (2 x 1.61 um) and write driver (1.71 um) for the new bitline
     - tests/netlist.test netlist-geometry-4 and -5; the same deck, run once outside CI on ag_bitcell and
       ag_tile of both specs (2026-12-26), reports nothing
