# Cell stability: the flipping capacitance

We judge the bit cell's stability as the reference design does ("Low Power-High Performance Embedded SRAM
Circuit Techniques with Enhanced Array Ground Potential", section IV, eq. 14 to 19): a noise source falls by
VDD over dt and couples into the storage node Q (stored high) through C_n, with the cell's ground at
0.40 V. The smallest C_n that flips the cell is found by simulation on the extracted ag_bitcell and by the
tool's model (lib/ashground/stability.tcl), for dt = 1, 200 and 300 ps.

- Symmetric: C_n on Q to the noise, and an equal C_n from QB to ground.
- One-sided: C_n and the noise on Q alone.

## The qcrit bench
benches/qcrit.tcl is a signoff command bench on the extracted ag_bitcell ($SIGNOFF_NETLIST). At each corner
point it runs:

1. One transient that ramps Q from VDD to 0.40 V in 1 ps with QB held at 0.40 V. The charge drawn from Q,
   less the pull-up's DC current, over 0.80 V (0.68 V at 1.08 V) is C_m. The charge that QB's source takes
   in is C_qqb, the coupling of Q into QB. Q's net settles through its wiring in about 3 ps, so the charge
   is integrated over 50 ps.
2. An operating point with Q tied to QB by a 0 V source, which gives the metastable point V_M, and a DC run
   that holds both nodes at V_M and moves each by 1 mV either side in turn. The slopes of the two nodes'
   currents are the cell's conductances there (below).
3. Six searches (three dt, two cases), each in one ngspice session driven from Tcl with `alterparam` and
   `reset`. The bracket is the model's C_n / 4 to 4 x; both ends are decided first, and nothing is printed
   for that search unless the low end keeps the cell and the high end flips it. Then 9 halvings in log C_n
   bring the bracket to 1 %. Each decision is the sign of v(q) - v(qb) at a fixed time after the noise
   (DR-6), and it counts only once |v(q) - v(qb)| has reached half of VDD - V_XGND (DR-16).

### Decisions
A decision looks at v(q) - v(qb) one regeneration time constant tau after the noise, and again after each
extension of one tau, up to 15 extensions (16 tau). The transient is stopped at each look (`stop when time
> t`) and resumed for the next, so a decision costs only the time it takes to resolve. Its largest step is
tau / 500.

| look's \|v(q) - v(qb)\| | at 1.2 V | at 1.08 V | decision |
|---|---|---|---|
| at least (VDD - V_XGND) / 2 | 0.40 V | 0.34 V | kept or flipped, by the sign |
| less, at the first look or an extension before the 15th | | | extended |
| less, at the 15th extension | | | unresolved |

An unresolved end leaves the search without a bracket, so it prints nothing. An unresolved middle decision
means that C_n lies at the threshold within the search's step, so the search ends there. Its C_n is
printed as the figure, with a line "qcrit: CASE at DT ps ended at the threshold, ..." beside it, and the
searches that ended this way are counted in searches_unresolved. Voiding them instead would leave the three
charge rows without a figure wherever a 1 % search comes near the metastable point.

The waits are multiples of tau because both the approach to V_M and the growth away from it follow the
pair's conductances over its capacitance. How long it takes depends on where the noise leaves the nodes.
We timed |v(q) - v(qb)| to half the swing after the noise on the extracted cell, against C_n's distance
from the threshold, with steps of 200 ps and 3 ps:

| point, case, dt | tau grown | 1 % | 0.3 % | 0.1 % | 0.03 % | 0.01 % |
|---|---|---|---|---|---|---|
| ss -40 C 1.08 V, one-sided, 300 ps | 626 ns | 0.3 tau | 0.8 tau | 1.6 tau | 2.4 to 3.5 tau | |
| ff 125 C 1.2 V, symmetric, 1 ps | 1.45 ns | 7.0 tau | 8.2 tau | 9.3 tau | 10.5 tau | 11.6 tau |

At ff 125 C both nodes are left below the ground after a symmetric noise and are first charged back up to
V_M by the pull-ups, and only then does the difference grow, by 2.3 tau a decade. Going on at that rate, a
decision still open 16 tau after the noise is within about 1e-6 of the threshold, far inside the search's
step. In the 30-point runs below no search ended unresolved. The default spec's 1980 decisions took 3485
extensions and resolved 11 tau after the noise at the latest (fs 125 C 1.2 V, symmetric, 1 ps). The
study's 1980 took 891, and 8 tau at the latest.

Steps of tau / 2000 moved one search in six by one step of the search (0.54 %) at ss -40 C 1.08 V
(one-sided, 200 ps: 24.57 fF against 24.44 fF) and at the study's sf -40 C 1.2 V (symmetric, 1 ps: 32.01 fF
against 31.83 fF), for 1.7 times the CPU time (13.5 s against 8.0 s at ss -40 C). A threshold found by 12
halvings with a 6 us wait (ss -40 C 1.08 V, one-sided, 300 ps, tau 626 ns) read 24.891 fF with 20 ps steps,
24.887 fF with 200 ps, 24.874 fF with 500 ps and 24.845 fF with 2 ns, so tau / 500 (1.4 ns) reads about
0.15 % low there. At ff 125 C 1.2 V
(one-sided, 200 ps, tau / 500 is 1.4 ps) the threshold read 20.774 fF with 1 ps steps, 20.761 fF with 5 ps
and 20.787 fF with the 200 ps of the bench before DR-16.

Each look is a line of decisions.txt in the point's run folder:

| column | meaning |
|---|---|
| case, dt, cn | the search and the C_n tried (s, F) |
| tau | the search's regeneration time constant (s) |
| after | time of the look after the noise (s) |
| dq | v(q) - v(qb) at the look (V) |
| decision | kept, flipped, extended or unresolved |

### Regeneration time constant
Linearised at V_M, the two storage nodes obey

    [C_m + C_n, -C_qqb; -C_qqb, C_m + C_nb] d[v_Q, v_QB]/dt = [g_qq, g_qb; g_bq, g_bb] [v_Q, v_QB]

where g_xy is the change of the current that the cell drives into node x for a change of node y, from the
DC run of step 2, and C_nb is C_n in the symmetric case and 0 in the one-sided one. The difference grows as
exp(t / tau), with 1 / tau the positive root s of

    (C_a C_b - C_qqb^2) s^2 - (g_qq C_b + g_bb C_a + C_qqb (g_qb + g_bq)) s + g_qq g_bb - g_qb g_bq = 0

with C_a = C_m + C_n and C_b = C_m + C_nb. For the symmetric case this is
tau = (C_m + C_n + C_qqb) / (g_m - g_ds), with g_m = -g_qb and g_ds = -g_qq. The bench takes C_m and C_qqb
from step 1 and the model's C_n for each search. tau runs from 0.71 ns (ff 125 C 1.2 V, one-sided) to
1.51 us (sf -40 C 1.08 V, symmetric) on the default spec and from 23 ns to 0.80 ms (sf -40 C 1.08 V) on
the pull-up study, whose pfet_01v8 pull-ups are weak when cold.

tests/qcrit.test qcrit-tau-sim-1 compares the equation with a second simulation on the schematic cell, with
C_n = 2.3 C_m: a transient written in the test releases the cell from V_M + 1 mV and V_M - 1 mV and times
v(q) - v(qb) from 4 to 16 mV.

| point | case | tau, equation | tau, grown |
|---|---|---|---|
| ss -40 C 1.08 V | one-sided | 615.1 ns | 542.5 ns |
| ss -40 C 1.08 V | symmetric | 1027 ns | 967.7 ns |
| ff 125 C 1.2 V | one-sided | 0.7211 ns | 0.6651 ns |
| ff 125 C 1.2 V | symmetric | 1.176 ns | 1.129 ns |

The equation reads 4 to 13 % long. Its C_m is the charge over the whole swing, which need not be the nodes'
capacitance at V_M. The test allows 25 %, which twice or half the value fails.

### Printout and cost
The bench prints tau_symmetric_ns, tau_onesided_ns, cn_symmetric_sim_ff, cn_symmetric_model_ff,
cn_symmetric_error and the same for onesided once per dt, then symmetric_over_onesided (the least over dt),
qm_fc (the model's Q_m at 1 ps, the stretch row critical_charge), cm_ff, searches_unresolved and cqqb_ff.
The errors sit on the search's grid of 0.54 % steps, because the bracket is anchored on the model's value.
A 30-point run (`signoff sim signoff/ashground.toml qcrit -D spec=tile16x16 -j 3`, 2026-12-25 04:13) took
97 s wall and 276 s of CPU (4.6 core-min), and the study's (04:15) 81 s and 230 s (3.8 core-min). A point
run alone took 8.0 s of CPU at ss -40 C 1.08 V, 8.6 s at tt 27 C 1.2 V and 10.3 s at ff 125 C 1.2 V, of which
the model's one-sided integration in Tcl takes 2 to 3 s.

## The model
The pull-up's saturation current I_psat and its knee V_sat come from the kit fits: sweep sat<VDD> of
lib/ashground/kit.tcl runs the device at |V_GS| = VDD - 0.40 V over |V_DS| 0 to 1.2 V, I_psat is the
current at |V_DS| = |V_GS|, and V_sat = I_psat / g_ds(0). The reference design's V_dsat is VDD - V_sat.

Eq. 17 gives the charge that the node must lose to fall by dV_m in dt while the pull-up feeds it:

    Q_m = C_m dV_m + I_psat dt (1 - V_sat / (2 dV_m))

and eq. 18 sets the charge through C_n equal to it, C_n (VDD - dV_m) = Q_m, with dV_m = VDD - V_XGND.

**Symmetric case, with the coupling.** Eq. 19 assumes that QB holds still. In our cell the 3.36/0.50 um
pull-down of QB has Q for its gate, and its gate-to-drain charge couples Q into QB by C_qqb = 4.3 to 5.5 fF
of C_m's 10.1 to 13.4 fF. When Q falls by dV, QB, which carries C_n + C_m, falls by
dV_QB = C_qqb dV / (C_n + C_m), so Q must fall dV = dV_m / (1 - C_qqb / (C_n + C_m)) to meet it. The
charge through C_n is then C_m dV - C_qqb dV_QB, plus what the pull-up supplies:

    C_n (VDD - dV) = C_m dV - C_qqb dV_QB + I_psat dt (1 - V_sat / (2 dV))

which the tool solves for C_n by bisection. With C_qqb = 0 it is eq. 19.

**One-sided case, the other node's regeneration.** With C_n on Q alone, QB carries only its own C_m, so it
moves while Q is still falling: coupling first drags it down, its pull-down restores it, its pull-up turns on
as Q drops, and once it rises Q's own pull-down turns on and Q's pull-up turns off. Eq. 19 has no term for
any of this. The tool integrates the two nodes through the noise instead:

    [C_m + C_n, -C_qqb; -C_qqb, C_m] d[V_Q, V_QB]/dt = [i_Q + C_n dV_n/dt, i_QB]

i_Q and i_QB are the currents of the cell's pull-ups and pull-downs (the access devices are off). Each
device's current comes from the kit's own sweep b (|V_DS| 1.2 V), tabulated by kit.tcl at |V_GS| 0 to 1.2 V in
50 mV steps. Its gate voltage is moved by the body effect and by the fitted DIBL between its V_DS and 1.2 V,
and it is multiplied by tanh(V_DS / V_d) / tanh(1.2 / V_d), with the knee V_d taken from the saturation sweep
at |V_GS| = VDD - 0.40 V and scaled with the square root of the current. Either end of a pull-down may act as
its source, because QB is dragged below the ground. The cell has flipped when V_Q < V_QB once the nodes are
0.6 (VDD - V_XGND) apart, or 400 ns after the noise. The bench decided at that time until DR-16. It now waits
for half the swing, which takes up to milliseconds at the study's cold corners, longer than the integration's
1 ns steps can follow in Tcl, so the model keeps its 400 ns. C_n is found on C_m / 10 to 20 C_m by 30 halvings
in log C_n, both ends decided first. Steps are kept under 5 mV a node and 1 ns, and one search took 1.0 to
1.5 s in Tcl (six searches timed).

The current read from the table agrees with the saturation sweep, a separate simulation, within -20 to
+15 % at |V_GS| = |V_DS| = VDD - 0.40 V over all 210 sweeps of the fixture (tests/stability.test 6.2 checks
the pull-up at tt 27 C to 10 %).

## Attempts
Runs: `signoff sim signoff/ashground.toml qcrit` on 2026-12-24 (default spec, and `-D
spec=tile16x16_study_pullup` for the study), into a scratch folder, not committed. The rows marked DR-16 are
the runs of 2026-12-25 (`-j 3`), with the same models and the bench deciding only once resolved.

| row | attempt | model | default spec | pull-up study | run |
|---|---|---|---|---|---|
| charge_model_symmetric | 1 | eq. 19 | -30.24 to -13.84 %, 74 of 90 outside | not run | 16:08 |
| charge_model_symmetric | 2 | eq. 19 with C_qqb | -0.27 to +14.81 %: met | -0.27 to +2.47 %: met | 16:13, 16:19 |
| charge_model_onesided | 1 | eq. 19 | -39.73 to +76.10 %, 39 outside | not run | 16:08 and 16:13 |
| charge_model_onesided | 2 | two-node integration, each device an EKV form scaled to its saturation sweep, decided 20 ns after the noise | -8.55 to +5.28 %: met | -36.72 to +3.58 %, 6 of 90 outside (the sign-off of 18:37 read 6 outside, at ff, sf and tt -40 C) | 16:17, 16:19 |
| charge_model_onesided | 3 | two-node integration with the devices' currents from sweep b's table, decided 400 ns after the noise | -9.53 to +1.36 %: met | -24.34 to +0.82 %, 2 of 90 outside | 21:20 |
| charge_model_symmetric | 2, DR-16 | eq. 19 with C_qqb | -0.27 to +14.81 %: met | -0.27 to +2.47 %: met | 04:13, 04:15 |
| charge_model_onesided | 3, DR-16 | as attempt 3 | -9.04 to +1.36 %: met | -23.10 to +2.47 %, 1 of 90 outside | 04:13, 04:15 |

Attempt 2 missed on the study at -40 C. Its EKV form, fitted in subthreshold and scaled at one gate voltage,
read the pfet_01v8 pull-up's current at sf -40 C 0.14 x sweep b (|V_DS| 1.2 V) at |V_GS| 0.68 V and 19 x at
1.00 V, because that device is still near threshold at 1 V when cold. With weak pull-ups the nodes also
regenerate slowly, and a decision 20 ns after the noise came before the cell had settled. Attempt 3 takes the
currents from the sweep itself and decided at the bench's time of then. With resolved decisions one value is
still outside, at sf -40 C 1.2 V for dt = 1 ps (-23.10 %), where the noise takes Q far below the ground and
the simulated C_n is 112.3 fF, ten times C_m. At 1.08 V the same search moved from 78.6 to 70.15 fF (-22.68 to
-13.37 %), because the decision 400 ns after the noise had come long before the cell resolved (tau 0.66 ms).
The row stands in signoff/pending for the study with that figure. The default spec meets the row with attempts
2 and 3.

## onesided_weaker
The reference design found the one-sided case about a third weaker (its Table 2). Our cell is weaker one-sided
at 27 of 30 points but not at sf -40 C (0.8415 x at 1.08 V, 0.9341 x at 1.2 V) or ss -40 C 1.08 V (0.9658 x,
runs of 2026-12-25 04:13 and 04:15). There the nfets are slow and cold, and after the noise Q's pull-down must
discharge Q's C_n + C_m against its pull-up before the cell settles the other way. In the symmetric case QB's
C_n slows QB's own recovery as much as Q's. The study's pfet_01v8 pull-ups make it worse (0.2836 to 0.9694 x,
every point under 1), because QB's weak pull-up lifts it slowly. The row is a property of the cell, not of the
model, and stands unmet in signoff/pending on both specs.

## Table 2 of the reference beside ours
Printed for comparison only. The reference's figures belong to its own process and cell (V_DD 1 V, its Table 1
devices) and nothing is tested against them. Ours: default spec, tt 27 C 1.2 V, ground 0.40 V, run of 21:20
(attempt 3), whose figures the run of 2026-12-25 04:13 (DR-16) repeated. The test fixture
tests/fixtures/qcrit_tt_27_1.2.txt holds the same point from the run of 16:17 (attempt 2), whose simulated
values differ from these by at most 0.01 fF.

| dt | reference C_n calculated | reference Q_m | reference C_n simulated, symmetric | one-sided | ours: model symmetric | simulated symmetric | model one-sided | simulated one-sided |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 51.3 fF | 12.60 fC | 50.7 fF | 34.2 fF | 34.17 fF | 34.07 fF | 23.15 fF | 24.77 fF |
| 200 ps | 54.8 fF | 13.50 fC | 55.6 fF | 34.9 fF | 37.33 fF | 35.65 fF | 23.25 fF | 23.57 fF |
| 300 ps | 56.7 fF | 13.96 fC | 58.2 fF | 35.8 fF | 38.92 fF | 36.57 fF | 23.48 fF | 23.55 fF |

The reference's rows at V_IH of 100 and 300 mV (1 ps: 45.0 and 59.9 fF calculated, 45.5 and 58.3 fF
symmetric, 33.6 and 35.6 fF one-sided) have no counterpart here, because our ground is fixed at 0.40 V.
Our Q_m at 1 ps is 9.715 fC.

## Figures, default spec
Run of 2026-12-25 04:13 (`signoff sim signoff/ashground.toml qcrit -D spec=tile16x16 -j 3`). Values for
dt = 1/200/300 ps. From the run of 21:20, which decided 400 ns after the noise with 200 ps steps, ten
one-sided values moved down by one step of the search, at ff 27 C 1.2 V, ff 125 C, fs 125 C, sf -40 C and
ss -40 C 1.08 V. The two of them checked (one-sided, 200 ps, at ss -40 C 1.08 V and ff 125 C 1.2 V) each
had a decision within 0.15 % of the threshold, where the step size decides (see Decisions).

| point | C_m (fF) | C_qqb (fF) | symmetric sim (fF) | symmetric error (%) | one-sided sim (fF) | one-sided error (%) | symmetric over one-sided | Q_m (fC) | tau symmetric (ns) | tau one-sided (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ff -40 C 1.08 V | 10.8 | 4.269 | 25.55/27.1/27.82 | 0.2711/3.583/5.279 | 19.87/20.51/20.84 | -7.05/-4.499/-3.459 | 1.286 | 7.346 | 20.88/22.14/22.77 | 11.4/11.59/11.67 |
| ff -40 C 1.2 V | 11.71 | 4.826 | 33.01/35.18/36.35 | 0.2711/5.851/8.169 | 24.06/23.13/23.35 | -7.05/-0.809/0.2711 | 1.372 | 9.377 | 6.652/7.208/7.486 | 3.348/3.371/3.39 |
| ff 27 C 1.08 V | 11.67 | 4.804 | 27.95/29.51/30.13 | 0.2711/5.279/8.169 | 19.26/19.17/19.24 | -6.545/-3.459/-2.407 | 1.451 | 7.945 | 4.794/5.121/5.285 | 2.542/2.56/2.569 |
| ff 27 C 1.2 V | 12.44 | 5.267 | 35.35/37.32/38.24 | 0.2711/7.584/11.14 | 23.12/21.6/21.67 | -6.038/-0.2704/0.2711 | 1.529 | 9.962 | 2.487/2.707/2.817 | 1.219/1.217/1.219 |
| ff 125 C 1.08 V | 12.82 | 5.515 | 31.11/32.15/32.8 | 0.2711/8.756/12.35 | 18.66/18.08/17.98 | -3.98/-1.877/-1.345 | 1.667 | 8.727 | 2.262/2.435/2.521 | 1.172/1.169/1.169 |
| ff 125 C 1.2 V | 13.4 | 5.857 | 38.43/39.96/40.62 | 0.2711/9.94/14.81 | 22.46/20.73/20.68 | -3.98/-0.2704/-0.2704 | 1.711 | 10.73 | 1.495/1.634/1.704 | 0.7179/0.7103/0.7098 |
| fs -40 C 1.08 V | 10.56 | 3.848 | 24.45/25.89/26.7 | 0.2711/4.711/6.425 | 17.15/18.04/18.51 | -5.527/-5.014/-5.014 | 1.426 | 7.189 | 18.68/19.93/20.55 | 10/10.15/10.22 |
| fs -40 C 1.2 V | 11.48 | 4.428 | 31.75/34.02/35.03 | 0.2711/5.851/8.756 | 21.42/21.59/21.83 | -7.05/-3.459/-2.407 | 1.482 | 9.191 | 6.25/6.797/7.07 | 3.086/3.124/3.143 |
| fs 27 C 1.08 V | 11.46 | 4.387 | 26.88/28.2/29 | 0.2711/6.425/8.756 | 16.85/17.23/17.4 | -5.014/-3.98/-3.459 | 1.595 | 7.797 | 5.433/5.821/6.016 | 2.84/2.864/2.875 |
| fs 27 C 1.2 V | 12.23 | 4.877 | 34.15/36.09/37 | 0.2711/7.584/11.14 | 20.84/20.24/20.23 | -6.038/-1.877/-0.809 | 1.639 | 9.795 | 2.777/3.025/3.149 | 1.342/1.347/1.35 |
| fs 125 C 1.08 V | 12.62 | 5.101 | 29.89/31.03/31.48 | 0.8156/8.756/12.96 | 16.58/16.38/16.3 | -3.459/-2.407/-1.877 | 1.803 | 8.586 | 3.071/3.303/3.419 | 1.572/1.571/1.571 |
| fs 125 C 1.2 V | 13.21 | 5.474 | 37.29/38.64/39.22 | 0.2711/9.94/14.81 | 20.43/19.31/19.24 | -4.499/-1.345/-1.345 | 1.825 | 10.58 | 1.865/2.034/2.119 | 0.8841/0.8788/0.878 |
| sf -40 C 1.08 V | 10.46 | 4.04 | 24.72/24.85/24.98 | -0.2704/0.2711/0.2711 | 29.38/28.84/28.9 | -9.041/-6.038/-5.527 | 0.8415 | 7.114 | 1496/1506/1511 | 915.1/919.1/921.2 |
| sf -40 C 1.2 V | 11.35 | 4.567 | 31.92/32.18/32.48 | -0.2704/1.913/2.467 | 34.17/31.02/30.81 | -8.548/-0.809/0.2711 | 0.9341 | 9.079 | 264/269.4/272 | 148/147.3/147.5 |
| sf 27 C 1.08 V | 11.26 | 4.536 | 26.93/27.39/27.61 | -0.2704/0.8156/1.363 | 26.27/25.5/25.38 | -7.552/-3.98/-2.934 | 1.025 | 7.659 | 74.78/76.1/76.77 | 43.39/43.49/43.57 |
| sf 27 C 1.2 V | 12.05 | 5.004 | 34.03/34.74/35.17 | 0.2711/3.023/4.145 | 30.47/27.54/27.26 | -7.05/-0.2704/0.8156 | 1.117 | 9.645 | 24.18/24.97/25.37 | 12.9/12.78/12.78 |
| sf 125 C 1.08 V | 12.4 | 5.247 | 29.93/30.81/31.06 | 0.2711/2.467/4.145 | 23.7/22.59/22.48 | -5.014/-1.345/-0.809 | 1.263 | 8.438 | 8.517/8.795/8.935 | 4.69/4.678/4.678 |
| sf 125 C 1.2 V | 13.02 | 5.608 | 37.17/38.3/38.71 | 0.2711/4.145/6.425 | 27.3/24.76/24.53 | -3.98/0.8156/1.363 | 1.362 | 10.42 | 4.474/4.684/4.788 | 2.273/2.243/2.241 |
| ss -40 C 1.08 V | 10.13 | 3.58 | 23.37/23.73/23.98 | -0.2704/0.2711/0.2711 | 23.9/24.44/24.83 | -6.038/-5.014/-5.014 | 0.9658 | 6.888 | 1148/1163/1171 | 679.2/686/689.3 |
| ss -40 C 1.2 V | 11.08 | 4.168 | 30.58/31.35/31.81 | -0.2704/1.363/1.913 | 29.21/28.55/28.66 | -7.552/-2.934/-1.877 | 1.047 | 8.863 | 226/232.4/235.5 | 123/124/124.6 |
| ss 27 C 1.08 V | 11 | 4.113 | 25.63/26.31/26.79 | 0.2711/1.363/1.363 | 22.61/22.91/23.11 | -6.545/-5.014/-4.499 | 1.133 | 7.483 | 69.76/71.41/72.24 | 39.46/39.78/39.94 |
| ss 27 C 1.2 V | 11.83 | 4.621 | 32.81/33.93/34.47 | 0.2711/2.467/3.583 | 27.08/26.01/25.95 | -7.05/-2.407/-1.345 | 1.212 | 9.465 | 23.26/24.14/24.58 | 12.12/12.15/12.18 |
| ss 125 C 1.08 V | 12.21 | 4.85 | 28.93/29.93/30.24 | 0.2711/2.467/4.145 | 21.24/21.04/20.96 | -5.014/-2.934/-1.877 | 1.362 | 8.306 | 8.874/9.193/9.353 | 4.799/4.815/4.823 |
| ss 125 C 1.2 V | 12.85 | 5.244 | 36.11/37.29/37.94 | 0.2711/4.145/5.851 | 25.11/23.67/23.42 | -5.014/-0.809/0.2711 | 1.438 | 10.29 | 4.808/5.041/5.158 | 2.403/2.393/2.393 |
| tt -40 C 1.08 V | 10.45 | 3.908 | 24.47/25.36/25.86 | -0.2704/1.363/1.913 | 21.6/22.39/22.82 | -6.545/-5.014/-4.499 | 1.133 | 7.105 | 130.9/135.3/137.5 | 74.19/75.3/75.83 |
| tt -40 C 1.2 V | 11.39 | 4.491 | 31.69/33.32/34.01 | 0.2711/3.023/4.711 | 26.34/25.64/25.72 | -7.552/-1.877/-0.2704 | 1.203 | 9.119 | 32.73/34.48/35.36 | 17.07/17.23/17.33 |
| tt 27 C 1.08 V | 11.34 | 4.451 | 26.77/27.89/28.49 | 0.2711/3.023/4.145 | 20.68/20.83/21.06 | -6.545/-3.98/-3.459 | 1.295 | 7.712 | 15.5/16.18/16.53 | 8.46/8.537/8.575 |
| tt 27 C 1.2 V | 12.14 | 4.94 | 34.07/35.65/36.57 | 0.2711/4.711/6.425 | 24.77/23.57/23.55 | -6.545/-1.345/-0.2704 | 1.375 | 9.715 | 6.349/6.741/6.938 | 3.198/3.201/3.21 |
| tt 125 C 1.08 V | 12.53 | 5.18 | 30.03/31.11/31.67 | 0.2711/5.279/7.584 | 19.76/19.34/19.33 | -4.499/-1.877/-1.345 | 1.52 | 8.524 | 3.925/4.141/4.25 | 2.071/2.074/2.076 |
| tt 125 C 1.2 V | 13.14 | 5.552 | 37.3/38.63/39.4 | 0.2711/7.003/9.94 | 23.56/21.99/21.87 | -4.499/-0.2704/0.2711 | 1.583 | 10.52 | 2.415/2.585/2.67 | 1.18/1.172/1.172 |

## Tests
| what | test |
|---|---|
| Q_m and C_n by hand at 200 ps and 1 ps (a factor of 2 in C_m shows), a pull-up that never saturates, garbled inputs | tests/stability.test stability-1.1 to 1.4 |
| the cell's devices from an extraction and from both schematics; missing devices and files | stability-2.1 to 2.3 |
| the printout at tt 27 C 1.2 V balanced by hand from its extracted C_m and C_qqb (DR-7); eq. 19 alone gives 2 C_m | stability-3.0 |
| the integration: small and large C_n in both cases; against the simulated one-sided C_n (20 %, a factor of 2 fails); a bracket that never flips fails | stability-4.1 to 4.3 |
| the saturation fit of a made-up sweep by hand, garbled and cut sweeps | stability-5.1, 5.2 |
| a device's current by hand on a made-up table; the pull-up at tt 27 C against the saturation sweep (10 %, half the table fails) | stability-6.1, 6.2 |
| the ON table of a made-up sweep b by hand, refused rows, reading between and beyond its entries, a fixture without it | tests/kit.test kit-5.1 to 5.3, kit-3.6 |
| the search on a made-up monotone decision, brackets that decide alike (both orders), the least ratio in both orders, errors just past 20 %, garbled and missing ngspice output | tests/qcrit.test |
| an unresolved middle decision ends the search at its C_n; an unresolved low or high end fails | qcrit-search-3, 4 |
| decisions just over and under half of VDD - V_XGND, both signs, at 1.2 and 1.08 V | qcrit-decision-1, 1b |
| a decision through a stand-in ngspice: resolved at the first look and at the fourth, resolved at the 15th extension and still open there (unresolved), garbled at the first look and at an extension, the commands of the looks | qcrit-session-1 to 7 |
| V_M and the conductances read, missing and garbled; tau by hand, symmetric and with C_n on either node; a pair without gain fails | qcrit-metastable-1, qcrit-conductances-1, qcrit-tau-1 to 3 |
| tau by the equation against the growth simulated on the schematic cell at ss -40 C 1.08 V and ff 125 C 1.2 V (25 %, twice or half fails) | qcrit-tau-sim-1 |
| the printout of time constants and of a search ended at the threshold, with its count | qcrit-report-4 |
