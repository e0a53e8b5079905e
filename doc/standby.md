# Standby and hold

The standby rows (standby_leakage_ratio, standby_ratio_cool, standby_vxgnd, standby_data_kept and
leakage_model) come from one deck, benches/<spec>/standby.sp, on the extracted ag_tile, and hold_snm from
benches/<spec>/snm.sp on the extracted ag_bitcell. signoff judges them at 30 points (tt ss ff sf fs x -40, 27,
125 C x 1.2, 1.08 V), standby_ratio_cool at the 20 of them at -40 and 27 C.

## Benches
- **standby.sp** (written by lib/ashground/benches.tcl): precharge on (PRE_B low), WEN, DIN<c>, SAE and
  the wordlines low, VDDA and VDDP each on its own source. FS<p> low until 5 us (raised ground, the clamps
  hold VXGND<p>), high until 10 us (grounded array). Data: `.ic` of the high node of every cell in a
  checkerboard; every storage node is labelled in ag_tile's top cell with its flat name (xr<r>c<c>_q,
  q_p<p>), so the deck reaches it under a layout fault too (DR-4). Every output latch starts with DOUT low
  (`.ic` of its node D), because a symmetric latch comes out of the operating point metastable.
  - `.ic` without `uic`: with extracted pieces of a net, `uic` sets only the labelled piece, which carries
    no capacitance (seen on xr0c0_q in the rc netlist); ngspice holds the `.ic` nodes through the initial
    operating point instead, so the raised phase starts at its DC balance (DR-3: no metastable latch, no
    millisecond settling).
  - gmin 1e-18 S (DR-2); gear integration: with the trapezoidal rule I(VSSA) rang at +/-13 uA for
    microseconds after the footswitch edge (tt, -40 C, 1.2 V); with gear it read 3.565 nA, steady.
  - The figures are I(VDDA)'s, read with the supplies at 0 V (below), with I(VDDP) printed beside them.
    The returns (every other source's current), I(VSSA) and the supplies' branches read with the grounds
    at 0 V are measured as checks.
  - benches/standby_post.tcl prints `data_errors` (probed cells, one per pair, at the end of both phases;
    always), `settle_pct` = C |dV/dt| of the grounds over I(VDDA) at the end of each phase (the greater),
    `vxgnd_c_ff` (C of one pair's ground, from the charge that left through VSSA when the footswitches
    closed), `supply_check_pct` (I(VDDA) + I(VDDP) against the returns, the phase that differs more), and,
    only when settle_pct < 1 % and the supply check is within 5 %, `leak_ratio` (I(VDDA) grounded over
    raised), `leak_ratio_vssa` (the same by I(VSSA)), `i_standby_raised_pa_bit` and
    `i_standby_grounded_pa_bit` (I(VDDA) over the 256 bits), `i_vddp_raised_pa` and `i_vddp_grounded_pa`,
    `ivdda_direct_pct` (the branch read with the grounds at 0 V against I(VDDA)) and `vxgnd` (one line per
    pair). Then the leakage model's figures (doc/leakage.md).
  - A probed cell counts as kept only when its nodes are at least (VDD - V_ground) / 2 apart, the high one
    on the side it stores, in both phases (DR-21). The sign of Q - QB alone had counted a cell with Q
    1.173 V and QB 1.200 V over a 1.081 V ground as kept.
- **snm.sp**: two copies of the cell, ground at 0.40 V, WL low, bitlines at VDD; Q forced in one and QB in
  the other, swept from -0.15 to 1.15 x VDD so that both stable points lie inside the curves' common range.
  benches/snm_post.tcl: Seevinck's 45-degree construction at every vertex of both curves; a lobe is a stretch
  between two crossings; hold_snm = the smaller of the two largest lobes (0 when the cell has fewer than two).

## Supply current
The user pays for the current that the supply delivers, so the standby figures are taken from it, not from
I(VSSA). At 125 C the junctions of the array's n+ diffusions (the grounds, the low and the high storage nodes,
the bitline drains) leak to the substrate, and that current never passes VSSA (DR-14). With the specified
parts the lvt pull-ups' channel current dwarfs the junctions, and the two ratios agree within 4 % (3.4 % at
sf, 125 C, 1.08 V). On the pull-up study they part by up to 43 times (1.854 x by the supply against 80.41 x by
I(VSSA) at ss, 125 C, 1.08 V).

A supply's branch current is not accurate at cold points when its node sits at VDD. In a copy of the old
deck at sf, -40 C, 1.08 V (ngspice by hand, the 02:07 run's netlist below) the Vdd branch read 5.91 pA raised
with the deck's 100 ns step and 0.556 pA with a 10 ns step, while I(VSSA) read 2.305 pA and I(VSS) 0.003 pA in
both. abstol 1e-16 A, vntol 1e-12 V and chgtol 1e-22 C left it as it was, and reltol 1e-5 or 1e-6 broke the
raised phase. We take the error for rounding: the branch current comes from the supply node's row of the
matrix, whose terms (the on pull-ups' conductance and the capacitor companions times the node's 1.08 V) are
some 1e10 times the picoamperes they sum to. With the supply node at 0 V the error goes (table below). The
returns flow through nodes near 0 V and read the same at either step, and the old deck took their sum as
the figure, but with VDDP's periphery returning through VSS too they are no longer VDDA's alone.

The deck therefore hangs every source from a node `base` and moves the whole circuit. base is 0 V for the
operating point and the returns, slopes and data (4.0 us raised, 9.9 us grounded), and -VDD for the supply
readings, averaged over 4.3 to 4.8 us and 8.4 to 8.9 us, so that VDDA and VDDP sit at 0 V there; it moves in
100 ns, which shifts no node against another. A derivative read with the grounds at -VDD is as noisy as the
branch was (0.01 V/s on VXGND), so the settle check stays with the grounds at 0 V. Readings on the extracted
tile with its column periphery (signoff sim, 2026-12-25, the run folders rerun by hand for the 10 ns step):

| point, step | I(VDDA) raised, grounded (pA) | I(VDDP) (pA) | returns raised, grounded (pA) | supply check | VDDA branch, grounds at 0 V (pA) |
|---|---|---|---|---|---|
| sf -40 C 1.08 V, 100 ns | 2.364, 28.53 | 0.1504 | 2.500, 28.68 | +0.57 % | -0.144, 25.75 |
| sf -40 C 1.08 V, 10 ns | 2.344, 28.53 | 0.1504 | 2.496, 28.68 | -0.07 % | 2.194, 27.96 |
| ss 125 C 1.08 V, 100 ns | 2.084e6, 2.575e6 | 1.308e5 | 2.215e6, 2.705e6 | -4.5e-6 % | within 5e-5 % |

leak_ratio at sf, -40 C, 1.08 V is 12.07 x at 100 ns and 12.17 x at 10 ns (I(VSSA): 12.35 x in both),
leak_model_error 4.98 %. At fs, 125 C, 1.08 V: 1.147 x, I(VDDP) 1.48 uA. The supply check also caught the
output latches' metastable start, before their `.ic`: on a flat copy of the tile's schematic at sf, -40 C,
I(VDDP) read 152 nA while the returns a microsecond later read 76 pA.

## Operating point with the column periphery
On the tile with its drawn and sized column periphery (`signoff sim signoff/ashground.toml standby -j 3`, 30
points) the operating point fails at six of the ten -40 C points: fs, ss and tt at both supplies. gmin and
source stepping fail there and ngspice falls back on its transient operating point, which at fs and tt leaves
2 to 6 probed cells lost (and at tt the grounds unsettled, settle_pct about 100 %), and at ss fails itself.
ff and sf converge by gmin stepping, as every point did before the periphery. The same holds with the
sources on node 0, so it is not the moving frame. On a flat copy of the tile's schematic at ss, -40 C,
1.08 V, leaving out any one of the sense amplifiers, the output latches or the write drivers lets gmin
stepping converge. What we tried at ss, -40 C, 1.08 V:

| change | result |
|---|---|
| without the output latches' `.ic`; the default operating-point path | fails alike |
| gmin 1e-16 S; `.nodeset` of the write drivers' floating stack nodes | fails alike |
| itl2 200; 48 gmin steps | fails alike |
| `.ic` of the weakly driven nodes (sense-amplifier tail, latch and write-driver stacks) | converges, but they relax for microseconds after the release and I(VDDA) reads -0.3 nA; not taken |

The standby rows have no trustworthy figure at those six points until the operating point converges there.
A launch alone took 18.4 s at sf, -40 C and 14.6 s at ss, 125 C (9.4 s before the periphery), 8.4 s of it the
operating point: ngspice clears the row of every `.ic` node against all the circuit's nodes at each
iteration, and the tile now has 12,775 equations.

## Checks of the measurements (tests/)
| what | test | result (run) |
|---|---|---|
| SNM against butterflies known by hand (lobes 0.3/0.5 V and 0.9/0.3 V, ground 0.4 V, 119.5/120.5 mV) | tests/snm.test | to 0.2 mV (`make unit`) |
| settle check just past 1 % of I(VDDA) (raised and grounded), greater share in both orders, C by hand | tests/standby.test standby-settle-1 to 7 | pass (`make unit`) |
| I(VDDA) and I(VSSA) ratios grounded over raised in both orders, currents a bit by hand, I(VDDA) alone with a large I(VDDP), the branch with the grounds at 0 V in both orders; a missing or garbled measure fails | tests/standby.test standby-1 to 6, standby-bad-6 to 8 | pass (`make unit`) |
| supply check by hand in both orders, 5 % bound | tests/standby.test standby-check-1, 2 | pass (`make unit`) |
| data kept: cases just past (VDD - V_ground) / 2 in both senses, raised and grounded, at 1.08 V, and the review's collapsed cell | tests/standby.test standby-data-4 to 8, standby-stop-8 | pass (`make unit`) |
| I(VDDA) ratio, I(VSSA) ratio, currents a bit and I(VDDP) against a second simulation: one pair of the study with the 16 columns of periphery and the periphery alone, flat from the committed schematics, DC operating points, fs, 125 C, 1.08 V (tile = 8 pairs less 7 peripheries) | tests/standby_supply.test | flat 1.857 x (I(VSSA) 26.14 x, 31.68 and 58.84 nA, I(VDDP) 1479 nA); the bench deck on the flat schematic tile 1.857 x, 26.15 x, 123.8 and 229.9 pA a bit, 1.479 uA; bound 10 % |
| DR-2: figures move under 1 % between gmin 1e-18 and 1e-16 S at ss, -40 C, 1.08 V | tests/standby_sim.test standby-dr2-1 | worst 0.033 % (`tclsh tests/standby_sim.test`, starting clamp) |
| C of a pair's ground: switch charge against a second simulation (1 nA step into vxgnd0) | tests/standby_sim.test standby-cap-1 | 231.2 fF against 202.6 fF (same run, starting clamp); bound 25 % |
| netlist AD/AS/PD/PS against Magic's extraction of the drawn cells | tests/netlist.test | the q region's perimeter was wrong for pull-down W != 2 access W; found and fixed |

## Extraction of ag_tile: capacitance only
signoff/ashground.toml sets `parasitics = "c"` for ag_tile (ag_bitcell keeps rc). The standby deck's
operating point on the rc netlist took 75 to 105 s (19,296 resistors) against 11 s on the c netlist, for
I(VSSA) 3.268364 nA (rc) and 3.268367 nA (c) at tt, -40 C, 1.2 V (decks run by hand on both netlists). The
figures of these rows are DC; the read bench (later) will say whether its timing needs rc.

## hold_snm and the pull-down
With the issue-2 starting sizes (pull-down 0.84/0.15 um) hold_snm was 48.07 mV at fs, 125 C, 1.08 V
(signoff run of `--only spec`, 2026-12-24 04:48, rc netlists). With the cell ground at 0.40 V and
VDD 1.08 V the pull-down's gate drive is 0.68 V with 0.40 V of back bias; the inverter's trip point sat at
about 1.0 V. Sweep of the cell schematic at 30 points (throw-away harness, not committed; minimum over the
points):

| pull-down W/L (um) | pull-up W (um) | min hold_snm (mV) |
|---|---|---|
| 0.84/0.15 | 0.42 | 48.1 |
| 0.84/0.15 | 0.84 / 1.26 | 37.4 / 30.1 |
| 0.42/0.15 | 0.42 | 7.2 |
| 0.84/0.25, 0.84/0.50, 0.84/1.0 | 0.42 | 56.6, 76.2, 70.7 |
| 1.68/0.15, 1.68/0.25, 1.68/0.50 | 0.42 | 80.3, 87.3, 104.8 |
| 2.52/0.50, 2.52/1.0, 3.0/0.35, 3.0/0.50 | 0.42 | 121.0, 123.3, 121.7, 126.1 |
| **3.36/0.50** (taken) | 0.42 | **130.3** |

On the extracted cell: 130.6 mV at fs, 27 C, 1.08 V, 349.7 mV at most (run "spec3" below). The pull-down of
3.36/0.50 um made the cell 3.19 x 6.695 um, against 2.49 x 4.175 um before; with 0.25 um of source/drain
between each access gate and pull-down gate (poly.7) it is 3.28 x 6.695 um.

## VXGND and the clamp
The clamp must carry the array's standby current at 0.2 to 0.4 V: from 3.1e-13 A (sf, -40 C) to 2.2e-5 A
(fs, 125 C) per pair, 7.8 decades, which changes by only 10 to 30 % between 0.2 and 0.4 V; VXGND is set by
the clamp's own I-V. In this kit's fs section the lvt pfets' vth0 moves by +0.155 V (smaller |V_TH|) and the
lvt nfets' by +0.027 V; in sf by -0.149 V and -0.027 V (parameters_fet_fs.spice, parameters_fet_sf.spice).
The load follows pfet_01v8_lvt off-current. Schematic sweeps of one pair at 30 points (throw-away harness,
issue-2 pull-down; vxgnd with the footswitch off):

| clamp (diode-connected, gate and drain on VSSA) | vxgnd min..max (V) | min ratio |
|---|---|---|
| pfet_01v8_lvt 2 x 2.00/0.35 um, nwell on VXGND (issue 2) | 0.077..0.340 | 1.06 |
| pfet_01v8_lvt 0.42/4, 0.42/10, 0.42/20 um, nwell on VXGND | 0.34..0.88, 0.36..0.93, 0.39..0.95 | 1.33, 1.36, 1.40 |
| pfet_01v8 4 x 2.00/0.15, 4 x 5.00/0.15, 4 x 2.00/0.35 um | 0.21..0.58, 0.19..0.57, 0.49..0.77 | 1.22, 1.20, 1.55 |
| pfet_01v8 4 x 5.00/0.15 um with an nfet_01v8_lvt diode 0.42/1 or 0.42/4 um | 0.14..0.55, 0.16..0.56 | 1.20 |
| pfet_01v8_lvt 27 x 0.42/1 um, nwell on VXGND | 0.215..0.389 | 1.18 |
| pfet_01v8_lvt 29 x 0.70/0.45 um, nwell on VDD | 0.277..0.323 | 1.15 |
| pfet_01v8_lvt 17 x 1.0/0.45, 42 x 0.42/0.45, 15 x 0.70/0.40 um, nwell on VDD | 0.267..0.334, 0.277..0.331, 0.269..0.333 | 1.16, 1.15, 1.17 |
| pfet_01v8_lvt 4 x 5.0/0.45, 8 x 2.5/0.45 um, nwell on VDD | 0.285..0.375, 0.254..0.351 | 1.17, 1.16 |

Taken: 29 x 0.70/0.45 um with the nwell on VDD. The reverse body bias (VDD - VXGND) keeps the clamp in weak
inversion at fs, and with the body fixed its current rises about one decade per 60 mV of VXGND at 27 C,
which squeezes the spread; what remains is mostly VDD (1.2 V points about 20 mV above 1.08 V). Drawn as six
columns of five fingers (the last four) under the upper row's VXGND rail; the tile's VDD rail of each odd row
runs on into the clamp column's ntap.

## Figures on the extracted tile by the supply current
`signoff run signoff/ashground.toml -D spec=tile16x16 --only drc,lvs,pex,spec,rebuilt -v`, 2026-12-25 02:07,
on the sizes of run "spec3" below, with the deck and post script that read the supply current. drc, lvs, pex:
pass; the spec check took 149 s on 8 cores. data_errors was 0 at every point, and settle_pct at most 0.21 %
(sf, -40 C, 1.2 V). leak_ratio_model, leak_model_error and leak_ratio_bound come from the leakage model
(doc/leakage.md).

| point | leak_ratio (x) | leak_ratio_vssa (x) | leak_ratio_model (x) | leak_model_error (%) | leak_ratio_bound (x) | vxgnd (V) | vxgnd_model (V) | raised, grounded (pA a bit) |
|---|---|---|---|---|---|---|---|---|
| ff -40 C 1.08 V | 1.32 | 1.32 | 1.363 | 3.318 | 3.137e+08 | 0.2898 | 0.3021 | 857.1, 1131 |
| ff -40 C 1.2 V | 1.306 | 1.306 | 1.344 | 2.901 | 2.681e+08 | 0.3085 | 0.3232 | 952.9, 1245 |
| ff 125 C 1.08 V | 1.215 | 1.215 | 1.273 | 4.802 | 6353 | 0.2933 | 0.3097 | 3.952e+05, 4.801e+05 |
| ff 125 C 1.2 V | 1.215 | 1.215 | 1.247 | 2.637 | 6877 | 0.3148 | 0.3322 | 4.239e+05, 5.151e+05 |
| ff 27 C 1.08 V | 1.31 | 1.31 | 1.361 | 3.916 | 5.198e+06 | 0.2990 | 0.3025 | 3.27e+04, 4.282e+04 |
| ff 27 C 1.2 V | 1.3 | 1.3 | 1.351 | 3.937 | 5.81e+06 | 0.3194 | 0.3241 | 3.608e+04, 4.689e+04 |
| fs -40 C 1.08 V | 1.322 | 1.322 | 1.359 | 2.787 | 2.775e+09 | 0.3038 | 0.3023 | 7671, 1.014e+04 |
| fs -40 C 1.2 V | 1.309 | 1.309 | 1.344 | 2.683 | 2.373e+09 | 0.3229 | 0.3230 | 8493, 1.112e+04 |
| fs 125 C 1.08 V | 1.147 | 1.147 | 1.204 | 5.024 | 9889 | 0.2861 | 0.3162 | 6.374e+05, 7.309e+05 |
| fs 125 C 1.2 V | 1.149 | 1.149 | 1.156 | 0.6042 | 1.041e+04 | 0.3063 | 0.3390 | 6.711e+05, 7.709e+05 |
| fs 27 C 1.08 V | 1.258 | 1.258 | 1.316 | 4.588 | 1.637e+07 | 0.3016 | 0.3040 | 1.029e+05, 1.294e+05 |
| fs 27 C 1.2 V | 1.253 | 1.253 | 1.306 | 4.259 | 1.806e+07 | 0.3216 | 0.3252 | 1.117e+05, 1.4e+05 |
| sf -40 C 1.08 V | 12.35 | 12.36 | 12.67 | 2.608 | 2.661e+04 | 0.2819..0.2821 | 0.3000 | 0.009014, 0.1113 |
| sf -40 C 1.2 V | 13.45 | 13.47 | 13.89 | 3.236 | 2.254e+04 | 0.3000..0.3002 | 0.3212 | 0.009121, 0.1227 |
| sf 125 C 1.08 V | 1.565 | 1.62 | 1.565 | -0.0055 | 40.49 | 0.2763 | 0.2872 | 2625, 4109 |
| sf 125 C 1.2 V | 1.564 | 1.614 | 1.581 | 1.064 | 44.11 | 0.2980 | 0.3094 | 2837, 4438 |
| sf 27 C 1.08 V | 3.079 | 3.083 | 3.119 | 1.281 | 2371 | 0.2761 | 0.2911 | 7.379, 22.72 |
| sf 27 C 1.2 V | 3.119 | 3.123 | 3.183 | 2.041 | 2585 | 0.2960 | 0.3132 | 7.898, 24.64 |
| ss -40 C 1.08 V | 1.322 | 1.322 | 1.352 | 2.252 | 2.739e+04 | 0.2784 | 0.2959 | 0.08675, 0.1147 |
| ss -40 C 1.2 V | 1.314 | 1.314 | 1.351 | 2.85 | 2.304e+04 | 0.2978 | 0.3185 | 0.09509, 0.1249 |
| ss 125 C 1.08 V | 1.235 | 1.248 | 1.248 | 1.023 | 100.9 | 0.2775 | 0.2868 | 8139, 1.005e+04 |
| ss 125 C 1.2 V | 1.234 | 1.246 | 1.26 | 2.078 | 109.8 | 0.2988 | 0.3086 | 8775, 1.083e+04 |
| ss 27 C 1.08 V | 1.274 | 1.274 | 1.293 | 1.529 | 6576 | 0.2784 | 0.2932 | 48.91, 62.3 |
| ss 27 C 1.2 V | 1.269 | 1.269 | 1.298 | 2.28 | 7204 | 0.2985 | 0.3155 | 53.29, 67.61 |
| tt -40 C 1.08 V | 1.297 | 1.297 | 1.331 | 2.619 | 3.082e+06 | 0.2812 | 0.2982 | 9.795, 12.7 |
| tt -40 C 1.2 V | 1.286 | 1.286 | 1.325 | 3.04 | 2.619e+06 | 0.3000 | 0.3200 | 10.84, 13.94 |
| tt 125 C 1.08 V | 1.241 | 1.243 | 1.28 | 3.126 | 1047 | 0.2876 | 0.2952 | 7.696e+04, 9.553e+04 |
| tt 125 C 1.2 V | 1.239 | 1.241 | 1.284 | 3.587 | 1149 | 0.3091 | 0.3170 | 8.326e+04, 1.032e+05 |
| tt 27 C 1.08 V | 1.287 | 1.287 | 1.318 | 2.422 | 2.544e+05 | 0.2855 | 0.2985 | 1738, 2237 |
| tt 27 C 1.2 V | 1.279 | 1.279 | 1.313 | 2.639 | 2.815e+05 | 0.3054 | 0.3203 | 1912, 2445 |

- standby_leakage_ratio: unmet at 28 of 30 points, least 1.147 x at fs, 125 C, 1.08 V, as by I(VSSA); met
  only at sf, -40 C (12.35 and 13.45 x). standby_ratio_cool: unmet at 18 of 20 points, least 1.253 x at fs,
  27 C, 1.2 V.
- The supply and I(VSSA) ratios agree within 4 % (sf, 125 C: 1.565 against 1.620 x), because the lvt
  pull-ups' channel current is 40 times the junctions or more at every point (leak_ratio_bound 40.49 x at
  least).
- leakage_model: met, -0.01 to +5.02 %.

## Figures on the extracted tile by I(VSSA) (run "spec3")
`signoff run signoff/ashground.toml --only drc,lvs,pex,spec,rebuilt`, 2026-12-24 05:50, at commit of the
clamp (same sizes as now); standby and snm at 30 points took 79 s on 8 cores. drc, lvs, pex: pass. Here
leak_ratio was I(VSSA) grounded over raised, which the table above shows to be within 4 % of the supply's.

| point | leak_ratio | vxgnd (V), 8 pairs | data_errors | settle_pct | C/pair (fF) | hold_snm (mV) |
|---|---|---|---|---|---|---|
| ff -40 C 1.08 V | 1.320 | 0.2898 | 0 | 0 | 690 | 196.6 |
| ff -40 C 1.2 V | 1.306 | 0.3085 | 0 | 0 | 716 | 271.6 |
| ff 27 C 1.08 V | 1.310 | 0.2990 | 0 | 0 | 706 | 189.5 |
| ff 27 C 1.2 V | 1.300 | 0.3194 | 0 | 0 | 732 | 269.9 |
| ff 125 C 1.08 V | 1.215 | 0.2933 | 0 | 0 | 734 | 187.7 |
| ff 125 C 1.2 V | 1.215 | 0.3148 | 0 | 0 | 764 | 268.3 |
| fs -40 C 1.08 V | 1.322 | 0.3038 | 0 | 0 | 715 | 134.2 |
| fs -40 C 1.2 V | 1.309 | 0.3229 | 0 | 0 | 734 | 210.5 |
| fs 27 C 1.08 V | 1.258 | 0.3016 | 0 | 0 | 733 | 130.6 |
| fs 27 C 1.2 V | 1.253 | 0.3216 | 0 | 0 | 758 | 213.7 |
| fs 125 C 1.08 V | 1.147 | 0.2861 | 0 | 0 | 764 | 134.9 |
| fs 125 C 1.2 V | 1.149 | 0.3063 | 0 | 0 | 787 | 222.5 |
| sf -40 C 1.08 V | 12.360 | 0.2819..0.2821 | 0 | 0 | 683 | 294.9 |
| sf -40 C 1.2 V | 13.470 | 0.3000..0.3002 | 0 | 0 | 715 | 349.7 |
| sf 27 C 1.08 V | 3.083 | 0.2761 | 0 | 0 | 692 | 286.4 |
| sf 27 C 1.2 V | 3.123 | 0.2960 | 0 | 0 | 730 | 342.8 |
| sf 125 C 1.08 V | 1.620 | 0.2763 | 0 | 0 | 704 | 267.0 |
| sf 125 C 1.2 V | 1.614 | 0.2980 | 0 | 0 | 740 | 322.4 |
| ss -40 C 1.08 V | 1.322 | 0.2784 | 0 | 0 | 708 | 266.6 |
| ss -40 C 1.2 V | 1.314 | 0.2978 | 0 | 0 | 728 | 332.3 |
| ss 27 C 1.08 V | 1.274 | 0.2784 | 0 | 0 | 712 | 251.4 |
| ss 27 C 1.2 V | 1.269 | 0.2985 | 0 | 0 | 736 | 319.8 |
| ss 125 C 1.08 V | 1.248 | 0.2775 | 0 | 0 | 724 | 233.0 |
| ss 125 C 1.2 V | 1.246 | 0.2988 | 0 | 0 | 751 | 301.9 |
| tt -40 C 1.08 V | 1.297 | 0.2812 | 0 | 0 | 696 | 228.2 |
| tt -40 C 1.2 V | 1.286 | 0.3000 | 0 | 0 | 724 | 300.0 |
| tt 27 C 1.08 V | 1.287 | 0.2855 | 0 | 0 | 703 | 217.1 |
| tt 27 C 1.2 V | 1.279 | 0.3054 | 0 | 0 | 730 | 290.9 |
| tt 125 C 1.08 V | 1.243 | 0.2876 | 0 | 0 | 727 | 205.8 |
| tt 125 C 1.2 V | 1.241 | 0.3091 | 0 | 0 | 754 | 281.8 |

settle_pct in spec3 came from two samples 1 us apart printed to 7 digits (0 = no change in the last digit);
the bench now reads dV/dt vectors: 0.013 % at ss, -40 C, 1.08 V (signoff sim, same sizes).

- standby_vxgnd: met, 0.2761 to 0.3229 V (77 mV inside each edge). standby_data_kept: met, 0 cells.
  hold_snm: met, 130.6 mV at least.
- standby_leakage_ratio: unmet at 28 of 30 points; best figure 1.147 x at fs, 125 C, 1.08 V (the least of
  the 30); met only at sf, -40 C (12.4 and 13.5 x).

## standby_leakage_ratio: three attempts within the specified parts
Limit 4 x at every point; unchanged. Each attempt is a full signoff spec run at 30 points.

The attempts were judged by I(VSSA). The design of attempt 3 is the one drawn now, and its re-run by the
supply current (02:07 above) stands beside it.

| attempt | change | leak_ratio by I(VSSA), least .. greatest | points under 4 x | run | by the supply, re-run |
|---|---|---|---|---|---|
| 1 | issue-2 starting values: clamp 2 x 2.00/0.35 um (VXGND 0.08 to 0.34 V), pull-down 0.84/0.15 um, footswitch 4 x 2.00/0.15 um | 1.062 .. 3.662 | 30 | spec1, 04:48, rc | design not kept |
| 2 | pull-down 3.36/0.50 um (hold_snm), same clamp | 1.083 .. 4.008 | 29 | spec2, 05:30 | design not kept |
| 3 | clamp 29 x 0.70/0.45 um, nwell on VDD: VXGND 0.28 to 0.32 V | 1.147 .. 13.47 | 28 | spec3, 05:50 | 1.147 .. 13.45, 28 under 4 x |
| (sweep) | 14 clamp designs putting VXGND anywhere from 0.08 to 0.95 V (table above) | least 1.06 .. 1.55 | all | schematic harness |
| (fault) | footswitch ten times wide (tests/faults/footswitch_wide.patch) | see the faults run in the README | | |

Why it is out of reach with pfet_01v8_lvt pull-ups at L = 0.35 um: in every corner but sf the pull-ups'
leakage is the array's leakage (DR-1), and the raised ground cuts it only through DIBL on VDD - VXGND, so the
ratio is about I_pu(VDD) / I_pu(VDD - VXGND). Across the sweep the highest least ratio was 1.55, from a clamp
that put VXGND at 0.49 to 0.77 V, outside standby_vxgnd; clamps that kept VXGND inside 0.20 to 0.40 V gave
least ratios of 1.15 to 1.18. A wider pull-up scales its term in both states and leaves the ratio where it
is; 0.42 um is the least width on the model bins. The footswitch's off current is a small part of I(VSSA)
(DR-1: M_X 4 to 40 um moves I(VSSA) by under 0.1 %). The row stays in signoff/pending with its best figure;
the pull-up study (doc/study_pullup.md) takes up other pull-ups.

## Planted faults
The faults check of issue 3 (`signoff run signoff/ashground.toml --only faults`, 2026-12-24 06:12, 19 min
21 s on 8 cores):

| fault | patch | row | result |
|---|---|---|---|
| clamp_removed | tests/faults/clamp_removed.patch: no ag_clamp in the layout or the schematic | standby_vxgnd | caught: vxgnd printed at 12 of 30 points, 0.959 to 1.113 V (limit 0.40 V); at the other 18 the grounds had not settled (settle_pct 2.9 to 3.8e4 %) and the figures were withheld; data_errors 4 to 8 of 8 probed cells at all 30 points |
| footswitch_wide | tests/faults/footswitch_wide.patch: M_X fingers 20 um, not 2 um | standby_leakage_ratio | catches nothing: the row fails without the fault (1.147 x least); with it, 1.150 x least; pending (ashground:faults:footswitch_wide) |

Both builds are `make layout netlist` (one tool run). About 16 of the 19 minutes were the clamp fault's
runs, where a pair's ground climbs towards VDD while the cells lose their data.

## Stopping a collapsing raised phase
Without a clamp, a pair's ground has no DC path to VSSA but the footswitch's off current, so its balance lies
near VDD, where the pull-ups' drain voltage has almost vanished. At -40 C that balance is reached over
seconds, and the operating point that should find it is badly conditioned. We changed two things in the deck.

- The transient stops once any VXGND<p> passes vx_stop = 0.5 V (`stop when time > 1e-09 when
  v(xdut.vxgndP) > 0.5`, one line per pair; the time term keeps a stop at the first point, where ngspice's
  vectors are still scalars, from breaking the deck). The post script then prints data_errors at the stop and
  the vxgnd of each ground past 0.5 V, the value it had reached, which is a lower bound of where it would
  settle. leak_ratio, settle_pct and vxgnd_c_ff are withheld. The highest clean figure is 0.323 V.
- The operating point runs `noopiter gminsteps=16 srcsteps=20`: classic gmin stepping in 16 decades from
  1e-2 S down to gmin, then source stepping in 20 steps, then ngspice's transient operating point. With the
  default path (direct iteration, dynamic then true gmin stepping, dynamic source stepping) a clampless tile
  at -40 C spent 3 to 10 min a point before the transient fallback (logs of the faults check of 10:36, which
  we stopped after 27 min).

Paths tried on the ten -40 C points, clean and clampless (extracted netlists of the signoff runs, 8 ngspice runs
at a time, throw-away harness, not committed):

| options | clean tile | clampless tile, a launch |
|---|---|---|
| default | dynamic gmin converges at every point | 3 to 10 min |
| `noopiter gminsteps=0` (source stepping only) | converges; leak_ratio moves in the fourth digit at sf and tt | 32 to 90 s |
| `noopiter gminsteps=16 srcsteps=0` | fails at fs, -40 C; the transient fallback flips 1 to 6 probed cells | 27 to 31 s |
| same with `itl2=200` | fails at fs, -40 C in the same way | 27 to 31 s |
| `noopiter gminsteps=16 srcsteps=20` (taken) | gmin stepping converges at 28 of 30 points, source stepping at fs, -40 C | 30 to 35 s |

The run of the taken deck (`signoff run signoff/ashground.toml -v`, 2026-12-24 12:01, 351 s on 8 cores,
SIGNOFF OPEN) gives the figures of run "spec3" at all 30 points: leak_ratio to the third decimal, vxgnd to
0.1 mV, data_errors, vxgnd_c_ff to 1 fF and hold_snm to 0.15 mV (compared by a script over both runs'
post.log files). No clean point used the transient fallback. The deck with the stop alone (run "spec4",
`--only drc,lvs,pex,spec,rebuilt`, 10:00, 90 s) gave the same figures.

Faults check of that run (274 s):

| fault | build | row or check | result | time |
|---|---|---|---|---|
| clamp_removed | `make layout netlist` | standby_vxgnd | caught by value at 30 of 30 points: vxgnd 0.554 to 1.128 V, every run stopped at 1.06 ns | 4 min 33 s |
| footswitch_wide | `make layout netlist` | standby_leakage_ratio | catches nothing, 1.150 x least; pending | 2 min 56 s |
| bitcell_pullup_open | `make layout` | lvs | caught: ag_bitcell has 9 nets against 8, the pull-up drain alone; ag_tile likewise | 5 s |
| bitcell_access_spacing | `make layout` | drc | caught: poly.4 in Magic's rules, 1 in ag_bitcell and 272 in ag_tile | 7 s |

Note that at -40 C every clampless run ends in the transient fallback, so the vxgnd printed there (0.554 to
0.892 V) is the state that fallback leaves, not a step towards a balance. The margin over vx_stop is least at
ss, -40 C, 1.08 V (54 mV). If a later change left a ground under 0.5 V there, that point would run to the end
and withhold vxgnd, as 18 points did in issue 3. Only poly.4 in Magic's rules named the spacing fault; the
report showed no KLayout rule for it.
