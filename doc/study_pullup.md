# Pull-up study

The default tile keeps the specified parts, and with them standby_leakage_ratio stays near 1.15 x at its
worst point because the pfet_01v8_lvt pull-ups leak 10^2 to 10^4 times the lvt nfets and the raised ground
cuts their leakage only through DIBL (DR-1, doc/standby.md). The study variant, spec/tile16x16_study_pullup.tcl,
changes two parts and keeps the rest:

| part | default (specified) | study variant |
|---|---|---|
| pull-up | pfet_01v8_lvt 0.42/0.35 um | pfet_01v8 0.42/0.35 um |
| clamp M_y | pfet_01v8_lvt diode, 29 x 0.70/0.45 um, nwell on VDD | nfet_01v8 diode, 1 x 0.42/8.00 um, gate and drain on VXGND, body on VSS |
| access, pull-down, footswitch | as specified | the same |

Both are signed off by the same configuration, the variant with `-D spec=tile16x16_study_pullup`, and `make
test` runs both. The variant's clamp lies on its side in the periphery column (gate length along x), so the
column is 0.12 um wider than the default's.

## How the parts were chosen
We first ranked pull-up and clamp choices with the leakage model (doc/leakage.md), then simulated the
candidates on the schematic tile with the standby deck at all 30 points (throw-away runs in /tmp, not
committed, 2026-12-24 15:10 to 15:30). With pfet_01v8 pull-ups:

| clamp | other change | least ratio | VXGND (V) | points without a figure |
|---|---|---|---|---|
| nfet_01v8 0.42/4.00 | | 5.45 x | 0.169 to 0.294 | 2 (fs -40 C, not settled) |
| nfet_01v8 0.42/6.00 | | 5.65 x | 0.170 to 0.306 | 0 |
| nfet_01v8 0.42/8.00 | | 5.84 x | 0.171 to 0.315 | 0 |
| nfet_01v8 0.42/4.00 | footswitch 2 fingers | 5.46 x | 0.172 to 0.298 | 1 |
| nfet_01v8 0.42/4.00 | footswitch L 0.25 um | 5.46 x | 0.169 to 0.300 | 4 |
| nfet_01v8 0.42/4.00 | pull-down 0.84/0.15 um | 2.89 x | 0.145 to 0.351 | 1 |
| nfet_01v8 0.42/4.00 | pull-down 0.42/0.15 um | 2.01 x | 0.123 to 0.343 | 3 |
| pfet_01v8 0.42/1.00, 1 finger | | 15.1 x where settled | 0.18 to above 0.5 | 16 stopped at 0.5 V |
| pfet_01v8 0.42/1.00, 4 fingers | | 13.1 x where settled | 0.18 to above 0.5 | 9 stopped at 0.5 V |

A pfet clamp of the pull-up's own type is too weak, and the ground runs past 0.5 V at most fast and hot
points. An nfet diode holds it, and every nfet clamp length meets the ratio. The low end of the window is
the problem. At ss, 125 C the ground sits at 0.17 V whatever the clamp or footswitch, because the junctions of
the ground's n+ diffusions (52.8 um^2 and 256 um of edge a pair) leak to VSS there about as much as the cells
feed in. The shorter pull-downs that would shrink those diffusions lose the ratio, because the short-channel
lvt pull-down then leaks past what the raised ground cuts. We kept the 3.36/0.50 um pull-down and the longest
clamp that the sizer can still pick.

The sizer (lib/ashground/size.tcl) then picks the clamp's fingers from the model: one finger of 0.42/8.00 um,
the fewest allowed, with the model's ground at 0.199 to 0.325 V.

## Row by row
Sign-off runs of 2026-12-24 (`signoff run signoff/ashground.toml -D spec=NAME -v`, working tree before the
issue 4 commit; default 15:36, variant 15:44). The rows of the qcrit bench come from `signoff sim
signoff/ashground.toml qcrit -D spec=NAME` runs of 21:20 with the model's attempt 3 (doc/stability.md).

| row | limit | default | study variant |
|---|---|---|---|
| standby_leakage_ratio | >= 4 x | 1.147 x at fs 125 C 1.08 V, 28 of 30 points under 4 x: unmet | 5.838 x or more at 26 points, met there; no figure at ss and fs -40 C (4 points) |
| standby_vxgnd | 0.20 to 0.40 V | 0.2761 to 0.3229 V: met | 0.1711 V at ss 125 C 1.08 V and 0.1768 V at 1.2 V: unmet there; no figure at 1 cold point |
| standby_data_kept | 0 cells | 0 at 30 points: met | 4 cells lost at each of ss and fs -40 C (operating point, below): unmet |
| hold_snm | >= 120 mV | 130.57 mV at fs 27 C 1.08 V: met | 164.47 mV at sf -40 C 1.08 V: met |
| leakage_model | within +/- 25 % | -0.54 to +5.02 %: met | -54.3 to -7.5 % at 26 points: unmet |
| charge_model_symmetric | within +/- 20 % | -0.27 to +14.81 %: met | -0.27 to +2.47 %: met |
| charge_model_onesided | within +/- 20 % | -9.53 to +1.36 %: met | -24.34 to +0.82 %, 2 of 90 outside at sf -40 C: unmet |
| onesided_weaker | >= 1 x | 0.8369 x at sf -40 C 1.08 V, 3 of 30 points under 1: unmet | 0.2805 to 0.9694 x, every point under 1: unmet |
| critical_charge (stretch) | | 6.888 to 10.73 fC | 6.917 to 10.41 fC |
| area_per_bit (stretch) | | ag_tile 6816.9 um^2, 26.629 um^2 a bit | ag_tile 6829.8 um^2, 26.679 um^2 a bit |
| faults | | clamp_removed caught (0.55 to 1.13 V); footswitch_wide catches nothing | both catch nothing, because their rows fail without them |

The variant meets the ratio and hold SNM wherever its bench converges, at about 0.2 % more area, and costs
nothing in SNM (34 mV more margin at the worst point). It does not meet standby_vxgnd at ss, 125 C. The write
margin was not computed, because no write bench exists yet. A weaker pull-up needs less pull-down for SNM,
which we have not exploited.

## The cold operating point
At ss and fs, -40 C the variant's cells leak a few fA, and on the extracted tile the standby deck's operating
point fails in gmin stepping and in source stepping. ngspice's transient fallback then leaves one ground at
0.50 to 0.59 V with four probed cells flipped. The schematic tile, with the same deck, converged at those
points with VXGND at 0.197 to 0.211 V and every cell kept. A `.nodeset` of 0.30 V on every ground and an
abstol of 1e-16 A were tried on the four extracted points and changed nothing. These four points stand in
signoff/pending as bench failures, not as measured losses.

## Leakage model on the variant
Three attempts are recorded in doc/leakage.md. The model reads the variant's ratio 8 % low at 27 C and 24 to
54 % low at 125 C. At the simulated ground the model's footswitch and clamp currents are within 8 % of the
simulated I(VSSA) and its grounded current within 1 %, so the error is in the balance, where the cells'
channel current (2.3 nA a pair at fs 125 C) nearly cancels the junction current to VSS (1.9 nA).
