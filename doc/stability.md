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
2. Six searches (three dt, two cases), each in one ngspice session driven from Tcl with `alterparam` and
   `reset`. The bracket is the model's C_n / 4 to 4 x; both ends are decided first, and nothing is printed
   for that search unless the low end keeps the cell and the high end flips it. Then 9 halvings in log C_n
   bring the bracket to 1 %. Each decision is the sign of v(q) - v(qb) 400 ns after the noise (DR-6). At
   ss and sf, -40 C, 1.08 V a one-sided C_n 1 % from its threshold regenerates fully only after about
   400 ns, and a 100 ns wait moved results by 0.5 %.

It prints cn_symmetric_sim_ff, cn_symmetric_model_ff, cn_symmetric_error and the same for onesided once
per dt, then symmetric_over_onesided (the least over dt), qm_fc (the model's Q_m at 1 ps, the stretch row
critical_charge), cm_ff and cqqb_ff. The errors sit on the search's grid of 0.54 % steps, because the
bracket is anchored on the model's value. A point takes 11 to 15 s (`signoff sim signoff/ashground.toml
qcrit`, 30 points in 67 s wall on 8 cores).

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
device follows the EKV form [ln(1 + exp(x / 2))]^2 with x = (V_GS - V_TH) / (n V_T) from the subthreshold
fit, scaled to its saturation sweep at |V_GS| = VDD - 0.40 V, times tanh(V_DS / V_d) with the knee V_d
from the same sweep. Either end of a pull-down may act as its source, because QB is dragged below the
ground. The cell has flipped when V_Q < V_QB once the nodes are 0.6 (VDD - V_XGND) apart, or 20 ns after
the noise. C_n is found on C_m / 10 to 20 C_m by 30 halvings in log C_n, both ends decided first. Steps are
kept under 5 mV a node and 20 ps, and one search takes 0.6 to 1.7 s in Tcl.

## Attempts
Runs: `signoff sim signoff/ashground.toml qcrit` on 2026-12-24 (default spec), into /tmp, not committed.

| row | attempt | model | default spec | run |
|---|---|---|---|---|
| charge_model_symmetric | 1 | eq. 19 | -30.24 to -13.84 %, 74 of 90 outside | 16:08 |
| charge_model_symmetric | 2 | eq. 19 with C_qqb | -0.27 to +14.81 %: met | 16:13 |
| charge_model_onesided | 1 | eq. 19 | -39.73 to +76.10 %, 39 outside | 16:08 and 16:13 |
| charge_model_onesided | 2 | two-node integration | -8.55 to +5.28 %: met | 16:17 |

On the pull-up study (`-D spec=tile16x16_study_pullup`, 16:19, with the models of attempt 2) the symmetric
case reads -0.27 to +2.47 % and is met. The one-sided case reads -36.72 to +3.58 %, with 6 of 90 values
outside, all at sf and ss, -40 C. Its pfet_01v8 pull-up sits near threshold there at |V_GS| 0.68 to
0.80 V, where the EKV form, scaled at one gate voltage, is least sure.

## onesided_weaker
The reference design found the one-sided case about a third weaker (its Table 2). Our cell is weaker
one-sided at 27 of 30 points but not at sf -40 C (0.8367 x at 1.08 V, 0.932 x at 1.2 V) or ss -40 C 1.08 V
(0.9628 x). There the nfets are slow and cold, and after the noise Q's pull-down must discharge Q's
C_n + C_m against its pull-up before the cell settles the other way. In the symmetric case QB's C_n slows
QB's own recovery as much as Q's. The study's pfet_01v8 pull-ups make it worse (0.28 to 0.97 x, every point
under 1), because QB's weak pull-up lifts it slowly. The row is a property of the cell, not of the model,
and stands unmet in signoff/pending on both specs.

## Table 2 of the reference beside ours
Printed for comparison only. The reference's figures belong to its own process and cell (V_DD 1 V, its
Table 1 devices) and nothing is tested against them. Ours: default spec, tt 27 C 1.2 V, ground 0.40 V
(tests/fixtures/qcrit_tt_27_1.2.log).

| dt | reference C_n calculated | reference Q_m | reference C_n simulated, symmetric | one-sided | ours: model symmetric | simulated symmetric | model one-sided | simulated one-sided |
|---|---|---|---|---|---|---|---|---|
| 1 ps | 51.3 fF | 12.60 fC | 50.7 fF | 34.2 fF | 34.17 fF | 34.07 fF | 23.78 fF | 24.76 fF |
| 200 ps | 54.8 fF | 13.50 fC | 55.6 fF | 34.9 fF | 37.33 fF | 35.65 fF | 23.13 fF | 23.57 fF |
| 300 ps | 56.7 fF | 13.96 fC | 58.2 fF | 35.8 fF | 38.92 fF | 36.57 fF | 23.24 fF | 23.56 fF |

The reference's rows at V_IH of 100 and 300 mV (1 ps: 45.0 and 59.9 fF calculated, 45.5 and 58.3 fF
symmetric, 33.6 and 35.6 fF one-sided) have no counterpart here, because our ground is fixed at 0.40 V.
Our Q_m at 1 ps is 9.715 fC.

## Figures, default spec
Run of 16:17 (attempt 2). Values for dt = 1/200/300 ps.

| point | C_m (fF) | C_qqb (fF) | symmetric sim (fF) | symmetric error (%) | one-sided sim (fF) | one-sided error (%) | symmetric over one-sided | Q_m (fC) |
|---|---|---|---|---|---|---|---|---|
| ff -40 C 1.08 V | 10.8 | 4.269 | 25.55/27.1/27.82 | 0.2711/3.583/5.279 | 19.88/20.53/20.84 | -2.934/-2.407/-1.877 | 1.286 | 7.346 |
| ff -40 C 1.2 V | 11.71 | 4.826 | 33.01/35.18/36.35 | 0.2711/5.851/8.169 | 24.03/23.16/23.3 | -4.499/-1.345/-0.2704 | 1.373 | 9.377 |
| ff 27 C 1.08 V | 11.67 | 4.804 | 27.95/29.51/30.13 | 0.2711/5.279/8.169 | 19.27/19.15/19.28 | -5.014/-4.499/-4.499 | 1.45 | 7.945 |
| ff 27 C 1.2 V | 12.44 | 5.267 | 35.35/37.32/38.24 | 0.2711/7.584/11.14 | 23.18/21.68/21.67 | -5.527/-2.934/-2.407 | 1.525 | 9.962 |
| ff 125 C 1.08 V | 12.82 | 5.515 | 31.11/32.15/32.8 | 0.2711/8.756/12.35 | 18.78/18.06/17.96 | -3.98/-4.499/-4.499 | 1.657 | 8.727 |
| ff 125 C 1.2 V | 13.4 | 5.857 | 38.43/39.96/40.62 | 0.2711/9.94/14.81 | 22.49/20.84/20.65 | -3.98/-3.459/-2.934 | 1.709 | 10.73 |
| fs -40 C 1.08 V | 10.56 | 3.848 | 24.45/25.89/26.7 | 0.2711/4.711/6.425 | 17.17/18.02/18.43 | -3.98/-3.98/-3.98 | 1.424 | 7.189 |
| fs -40 C 1.2 V | 11.48 | 4.428 | 31.75/34.02/35.03 | 0.2711/5.851/8.756 | 21.44/21.59/21.85 | -7.05/-5.527/-5.014 | 1.481 | 9.191 |
| fs 27 C 1.08 V | 11.46 | 4.387 | 26.88/28.2/29 | 0.2711/6.425/8.756 | 16.82/17.2/17.36 | -4.499/-5.014/-5.014 | 1.598 | 7.797 |
| fs 27 C 1.2 V | 12.23 | 4.877 | 34.15/36.09/37 | 0.2711/7.584/11.14 | 20.82/20.25/20.25 | -6.545/-5.014/-4.499 | 1.64 | 9.795 |
| fs 125 C 1.08 V | 12.62 | 5.101 | 29.89/31.03/31.48 | 0.8156/8.756/12.96 | 16.62/16.38/16.36 | -6.545/-8.051/-8.548 | 1.799 | 8.586 |
| fs 125 C 1.2 V | 13.21 | 5.474 | 37.29/38.64/39.22 | 0.2711/9.94/14.81 | 20.42/19.43/19.27 | -7.05/-7.552/-7.552 | 1.826 | 10.58 |
| sf -40 C 1.08 V | 10.46 | 4.04 | 24.72/24.85/24.98 | -0.2704/0.2711/0.2711 | 29.54/28.96/28.93 | -1.345/0.8156/1.363 | 0.8367 | 7.114 |
| sf -40 C 1.2 V | 11.35 | 4.567 | 31.92/32.18/32.48 | -0.2704/1.913/2.467 | 34.1/31.15/30.84 | -0.2704/4.145/5.279 | 0.9359 | 9.079 |
| sf 27 C 1.08 V | 11.26 | 4.536 | 26.93/27.39/27.61 | -0.2704/0.8156/1.363 | 26.22/25.46/25.39 | -0.2704/0.2711/0.2711 | 1.027 | 7.659 |
| sf 27 C 1.2 V | 12.05 | 5.004 | 34.03/34.74/35.17 | 0.2711/3.023/4.145 | 30.37/27.54/27.25 | -1.345/1.363/1.913 | 1.121 | 9.645 |
| sf 125 C 1.08 V | 12.4 | 5.247 | 29.93/30.81/31.06 | 0.2711/2.467/4.145 | 23.69/22.63/22.41 | -0.809/-1.345/-1.345 | 1.263 | 8.438 |
| sf 125 C 1.2 V | 13.02 | 5.608 | 37.17/38.3/38.71 | 0.2711/4.145/6.425 | 27.28/24.87/24.5 | -0.2704/0.2711/0.8156 | 1.363 | 10.42 |
| ss -40 C 1.08 V | 10.13 | 3.58 | 23.37/23.73/23.98 | -0.2704/0.2711/0.2711 | 24/24.51/24.89 | 3.023/4.145/4.145 | 0.9635 | 6.888 |
| ss -40 C 1.2 V | 11.08 | 4.168 | 30.58/31.35/31.81 | -0.2704/1.363/1.913 | 29.19/28.53/28.67 | -0.2704/2.467/3.023 | 1.048 | 8.863 |
| ss 27 C 1.08 V | 11 | 4.113 | 25.63/26.31/26.79 | 0.2711/1.363/1.363 | 22.65/22.85/23.17 | 0.2711/0.8156/0.2711 | 1.131 | 7.483 |
| ss 27 C 1.2 V | 11.83 | 4.621 | 32.81/33.93/34.47 | 0.2711/2.467/3.583 | 27.1/25.96/25.89 | -2.407/-0.2704/0.2711 | 1.211 | 9.465 |
| ss 125 C 1.08 V | 12.21 | 4.85 | 28.93/29.93/30.24 | 0.2711/2.467/4.145 | 21.17/20.97/21.05 | -0.809/-1.345/-1.877 | 1.367 | 8.306 |
| ss 125 C 1.2 V | 12.85 | 5.244 | 36.11/37.29/37.94 | 0.2711/4.145/5.851 | 25.12/23.65/23.39 | -1.877/-0.809/-0.2704 | 1.437 | 10.29 |
| tt -40 C 1.08 V | 10.45 | 3.908 | 24.47/25.36/25.86 | -0.2704/1.363/1.913 | 21.54/22.3/22.75 | 1.363/1.913/1.913 | 1.136 | 7.105 |
| tt -40 C 1.2 V | 11.39 | 4.491 | 31.69/33.32/34.01 | 0.2711/3.023/4.711 | 26.36/25.64/25.75 | -2.407/0.8156/1.913 | 1.202 | 9.119 |
| tt 27 C 1.08 V | 11.34 | 4.451 | 26.77/27.89/28.49 | 0.2711/3.023/4.145 | 20.63/20.86/21.06 | -2.407/-2.407/-2.407 | 1.298 | 7.712 |
| tt 27 C 1.2 V | 12.14 | 4.94 | 34.07/35.65/36.57 | 0.2711/4.711/6.425 | 24.76/23.57/23.56 | -3.98/-1.877/-1.345 | 1.376 | 9.715 |
| tt 125 C 1.08 V | 12.53 | 5.18 | 30.03/31.11/31.67 | 0.2711/5.279/7.584 | 19.79/19.4/19.34 | -1.877/-2.407/-2.407 | 1.518 | 8.524 |
| tt 125 C 1.2 V | 13.14 | 5.552 | 37.3/38.63/39.4 | 0.2711/7.003/9.94 | 23.58/22.02/21.81 | -2.407/-1.345/-0.809 | 1.582 | 10.52 |

## Tests
| what | test |
|---|---|
| Q_m and C_n by hand at 200 ps and 1 ps (a factor of 2 in C_m shows), a pull-up that never saturates, garbled inputs | tests/stability.test stability-1.1 to 1.4 |
| the cell's devices from an extraction and from both schematics; missing devices and files | stability-2.1 to 2.3 |
| the printout at tt 27 C 1.2 V balanced by hand from its extracted C_m and C_qqb (DR-7); eq. 19 alone gives 2 C_m | stability-3.0 |
| the integration: small and large C_n in both cases; against the simulated one-sided C_n (20 %, a factor of 2 fails); a bracket that never flips fails | stability-4.1 to 4.3 |
| the saturation fit of a made-up sweep by hand, garbled and cut sweeps | stability-5.1, 5.2 |
| the search on a made-up monotone decision, brackets that decide alike (both orders), the least ratio in both orders, errors just past 20 %, garbled and missing ngspice output | tests/qcrit.test |
