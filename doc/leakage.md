# Standby leakage model

The tool predicts the standby figures of ag_tile from single-device fits of the kit, never from the tile's own
simulation. It follows the reference design ("Low Power-High Performance Embedded SRAM Circuit Techniques with
Enhanced Array Ground Potential", section III, eq. 11 to 13) and takes it to every device that leaks in a
SKY130 cell, where the pull-up dominates (DR-1). The code is lib/ashground/leakage.tcl, the device model is
`::ashground::kit::ioff` in lib/ashground/kit.tcl, and the fits are the committed fixture
views/kit/sky130A_fits.tcl (`make kit`, 318 s for 150 points of 10 devices with the capacitance and drive decks
of the column periphery, 3 ngspice runs at once).

## Device model
Every device is taken in weak inversion, in magnitudes (V_SG, V_SD, V_BS for a pfet):

    I = W I_S exp((V_GS - V_TH) / (n V_T)) (1 - exp(-V_DS / V_T))
    V_TH = V_TH0 + gamma (sqrt(psi_F + V_SB) - sqrt(psi_F)) - dV(V_DS)

dV(V_DS) is linear through three fitted points: DIBL x 0.1 V, DIBL x 1.2 V, and the point 0.4 V x DIBL_hi
below it at 0.8 V. DIBL comes from sweeps at V_DS 0.1 and 1.2 V, DIBL_hi from sweeps at 0.8 and 1.2 V
(sweep e). The reference design's eq. 12 is the body term. Its eq. 11 is the sum over devices.

Junctions are tabulated, not fitted. Sweep j reverse-biases the drain and source of one device with 1 um^2 of
each and no perimeter, and of one with 10 um of perimeter each and no area, from 0 to 1.2 V by 0.05 V. J_A
(A/um^2) and J_P (A/um) are their body currents over the area and perimeter, and the model interpolates them
linearly. The diffusions come from the netlist lines that the tool writes (AD, AS, PD, PS), so the model and
the LVS schematic carry the same geometry. A pair's ground has 52.8 um^2 and 256 um of n+ edge (32 cells, the
footswitch drains and the clamp), which the extracted tile of the study reproduces exactly.

## Standby balance
With the footswitch off, a cell storing a value leaks from three devices into its pair's ground V:

| device | V_GS | V_DS | V_SB |
|---|---|---|---|
| pull-up of the low node (pfet_01v8_lvt) | 0 | VDD - V | 0 |
| pull-down of the high node (nfet_01v8_lvt) | 0 | VDD - V | V |
| access device of the low node (nfet_01v8_lvt) | -V | VDD - V | V |

The pair's 32 cells feed the footswitch (nfet_01v8, V_GS 0, V_DS V, V_SB 0) and the clamp. A pfet clamp
(the default) has gate and drain on VSSA, so V_SG = V_SD = V, and its nwell on VDD, V_BS = VDD - V. An nfet
clamp (the pull-up study) has gate and drain on the ground and its body on VSS. Junctions enter the balance
as follows:

- the pull-up drain of the low node (reverse bias VDD - V) feeds the ground through the on pull-down;
- the n+ of the ground and of the low node leak to VSS (reverse bias V), and so do the footswitch drains and
  an nfet clamp's drain;
- a pfet clamp's sources feed the ground from its nwell (reverse bias VDD - V).

V is found by bisection over 0 to VDD, 60 halvings, on the sign of load minus sink; a bracket without a sign
change is an error. Eq. 13 is the special case of one device type without DIBL or junctions, where
exp(-dV_TH / (S / ln 10)) = W_MX / (N W_MN).

## Supply currents and the hot-corner bound
The standby figures are the supply's, the current that VDD and the bitlines deliver, because that is what the
sensor node pays for. It leaves the array by two roads: the channels of the footswitch and clamp into VSSA, and
the junctions of the array's n+ diffusions into the substrate (VSS), which never pass VSSA. So the model sums,
for each state, everything that the supply feeds:

| term | what | bias | raised | grounded |
|---|---|---|---|---|
| I_ch | the cells' channel currents (pull-up, pull-down, access, table above) | V_DS = VDD - V | at V | at 0 |
| J_pu | p+ of the low node's pull-up drain, fed from the nwell | VDD - V | at V | at VDD |
| J_high | n+ of the high node (pull-down drain, access source) and of both access drains on the bitlines | VDD | yes | yes |
| J_feed | a pfet clamp's p+ in its nwell on VDD (sources on the ground, drains on VSSA) | VDD - V, VDD | yes | yes |

Raised, I_ch + J_pu + J_feed reach the ground, where the balance sends them on through the footswitch and
clamp channels (I_sink) and through J_ground (n+ of the cells' grounds, the footswitch drains and an nfet
clamp) and J_low (n+ of the low nodes), both at reverse bias V, to VSS. So

    I_raised   = I_sink + J_ground(V) + J_low(V) + J_high + J_feed,VSSA + I_wd
    I_grounded = I_ch(0) + J_pu(VDD) + J_high + J_feed(0) + I_wd

where I_wd is the write drivers' off current from the bitlines (next section). I(VSSA) is I_sink (plus
J_feed,VSSA) raised and I_ch(0) + J_pu(VDD) grounded. The raised ground cuts I_ch and I_sink, but none of the
junction terms and not I_wd, so with I_sink >= 0

    ratio = I_grounded / I_raised <= bound = I_grounded / (J_high + J_ground(V) + J_low(V) + J_feed,VSSA + I_wd)

The post script prints the bound as `leak_ratio_bound` beside the ratio. With the specified parts the lvt
pull-ups' channel current is 10^2 to 10^4 times the junctions at every point, so the bound lies above 36 x and
the supply ratio equals the I(VSSA) ratio within 4 %. On the pull-up study at 125 C the cells' channel current
is a few times the junctions, and the bound is 2.07 to 3.69 x at ss, fs and tt, under the 4 x limit, so there the
row is out of reach whatever the footswitch and clamp do. At ff and sf, 125 C it is 6.8 to 9.7 x, and the
row is met. Without the write drivers these bounds were 2.10 to 3.85 x and 7.6 to 10.8 x.

The post script of the standby bench runs the model at the run's process, temperature and VDD for the spec
that the deck names (`ashground spec NAME` in the log), with the finger counts that the sizer picks, and
prints `leak_model_error` = 100 (model - sim) / sim of the supply ratio, `leak_ratio_model`,
`leak_ratio_bound` and `vxgnd_model`. A model that can't run prints no error, so leakage_model fails at that
point. One corner point takes 4.7 ms (30 points in 140 ms, fixture load 2 ms, package load 40 ms).

## Write drivers
In standby the bench holds PRE_B, WEN, DIN and SAE low, so both bitlines of every column sit at VDDA and DINB
is high. The write driver's stack on BL then has its lower nfet on, and the upper one sees V_GS = 0 and
V_DS = VDDA. On BLB both nfets are off, and the node between them settles where the upper one carries what the
lower one and the node's own diffusions take to VSS (about 55 mV). For each of the 16 columns the model adds
both stacks' channel currents and the junctions of both upper drains at reverse bias VDDA
(`::ashground::leakage::write_driver`, `write_driver` in the model's dict, A for the tile). The term flows from
VDDA to VSS in both states, so it is added to i_raised, i_grounded and the floor alike, which now stand for
I(VDDA). The periphery on VDDP (sense amplifiers, latches, the DIN inverter) is not in I(VDDA), and the
precharge and equaliser pfets are on with no voltage across them.

The driver is the sizer's (doc/periphery_sizing.md), and the figures below are of 1 x 1.35/0.15 um. Its
current a um is log-linear in 1 / W between the fits at both ends of the model bin of 2.00 um (1.00 and
2.00 um), because the bin's threshold is linear in 1 / W. nfet_01v8 leaks 142, 209 and 292 fA/um at W 1.00,
1.35 and 2.00 um (tt, 27 C, 1.2 V), so the fit at 2.00 um alone read 42 % high. The model against an operating
point of both stacks in ngspice, with the drawn diffusions (tests/leakage.test leakage-7.1, 7.2):

| point | BL stack, model / ngspice | BLB stack, model / ngspice | node between BLB's nfets | I_wd of the tile | share of I_raised |
|---|---|---|---|---|---|
| tt, 27 C, 1.2 V | 268 / 274 fA | 39.9 / 40.3 fA | 56.2 / 57.9 mV | 4.93 pA | 9.4e-6 |
| ff, 125 C, 1.2 V | 186.3 / 187.7 pA | 63.9 / 65.6 pA | 52.5 / 53.1 mV | 4.00 nA | 2.7e-5 |

On the default spec I_wd is under 4e-4 of the raised current except at sf, where the cells leak least, and the
ratio falls by at most 2.9 % (13.89 to 13.49 x at sf, -40 C, 1.2 V). On the pull-up study it is 0.3 to 9.4 % of
the raised current, and the ratio falls by up to 8.3 % (8.67 to 7.95 x at ff, 27 C, 1.2 V). The standby bench
must carry the write drivers in this state for leakage_model to compare like with like.

## Attempts on leakage_model
| attempt | model | default spec | pull-up study | run |
|---|---|---|---|---|
| 1 | DIBL linear from V_DS 0.1 to 1.2 V | +14.9 to +39.6 %, 15 points past 25 % | | model against the figures of run "spec3" (tclsh, not committed) |
| 2 | dV through 0.1, 0.8 and 1.2 V (DIBL_hi), no junctions | -2.578 to +5.015 %: met | -93.5 to -8.0 % at 26 points | `signoff run signoff/ashground.toml -v`, 2026-12-24 12:48 (default); the study by tclsh on the figures of its 15:44 run |
| 3 | junctions of every diffusion, I(VSSA) raised from the footswitch and clamp channels | -0.54 to +5.02 %: met | -54.3 to -7.5 % at 26 points | `signoff run ... -D spec=NAME -v`, 15:36 and 15:44 (study recomputed with the sized clamp by tclsh, below) |
| 4 | as 3, with gamma fitted at V_SB 0.2 V instead of 0.4 V | -0.51 to +8.87 % | -53.0 to -4.1 % | tclsh on the same figures; not kept |
| 5 | as 3, both states' supply currents with every junction to VSS, against the bench's supply ratio (DR-14) | -0.01 to +5.02 %: met | -24.91 to +9.42 % at 26 points: met there | `signoff run ... -D spec=NAME --only drc,lvs,pex,spec,rebuilt -v`, 2026-12-25 02:07 and 02:10 |

Attempt 1 put every ratio 15 to 40 % high because the pull-up's DIBL is not linear in V_SD. A sweep of one
pfet_01v8_lvt 0.42/0.35 um at V_SG 0 (ngspice, throw-away deck) gives:

| point | I(1.2 V) / I(0.88 V) | I(1.08 V) / I(0.78 V) | I(1.2 V) / I(0.1 V) |
|---|---|---|---|
| tt, 27 C | 1.295 | 1.304 | 5.555 |
| ff, 27 C | 1.300 | 1.311 | 5.629 |
| fs, 125 C | 1.159 | 1.158 | 3.218 |
| tt, -40 C | 1.309 | 1.321 | 6.316 |

From 0.1 to 1.2 V the current rises 1.56 e-folds a volt, but over the standby range (VDD - VXGND to VDD) only
0.81. The cells sit in that upper range, so we fitted the slope there.

Attempt 2 missed the study by up to 93 % at 125 C, where the cells' channel current into the ground is met by
junction leakage to VSS that never reaches VSSA. Attempt 3 adds the junctions and leaves the default spec
where it was. On the study it still read 24 to 54 % low at 125 C against I(VSSA). There, at the simulated
ground, the model's footswitch and clamp currents were within 8 % of the simulated I(VSSA) and its grounded
current within 1 %, so the error lay in the balance, where the cells' channel current into the ground (2.3 nA
a pair at fs 125 C) and the junction current out of it (1.9 nA) nearly cancel, and I(VSSA) is their small
difference. Attempt 4 tried the body effect over the standby range and gained nothing.

Attempt 5 compares like with like. The bench now reads the supply current, which carries the junctions as
well as the channels, so an error in the balance moves it only by the share that the footswitch and clamp
carry. The model then reads the study 3 to 9 % high at 125 C and 7 to 12 % low at -40 and 27 C, with its worst
figure -24.91 % at tt, -40 C, 1.2 V, where the simulated raised current is 0.6 fA a cell. leakage_model is met
on both specs wherever the bench gives a figure. The study's four cold points without a figure stand in
signoff/pending (doc/study_pullup.md).

## Figures
The figures of attempt 5 at all 30 points are in doc/standby.md (default spec) and doc/study_pullup.md (pull-up
study). On the default spec the model's ground sits up to 33 mV above the simulated one, and its ratio is up to
5 % high.

## Tests
| what | test |
|---|---|
| balance of two exponentials against the hand solution (0.345388 V); brackets without a sign change, in both senses | tests/leakage.test leakage-1.1 to 1.3 |
| eq. 13, ideal case: exp(-dV_TH / (S / ln 10)) = W_MX / (N W_MN) to 1e-6, ratio 10 x, and 5 x with M_X twice as wide | leakage-2.1, 2.2 |
| the pull-up's share, the balance to 1e-9, a corner point missing from the fixture | leakage-3.1 to 3.3 |
| the error's sign in both orders, a case just past 25 %, a simulated ratio that is zero, negative or not a number | leakage-4.1 to 4.3 |
| DIBL_hi against a hand calculation from two sweep rows (within 15 %, a factor of 2 fails), the model at V_DS 0.8 V against the sweep (10 %), the three points of dV | tests/kit.test kit-1.10 to 1.12, kit-1.7 |
| the post script: leak_model_error against the model run in the test, no spec named, a spec without its file, a missing SIGNOFF_TEMP | tests/standby.test standby-script-1 to 5 |
| diffusions against the committed schematic's AD, AS, PD, PS; junction signs of nfet and pfet clamps; the table's interpolation by hand | tests/leakage.test leakage-5.1 to 5.3 |
| the raised supply equals the footswitch and clamp channels plus the floor (both specs, two points); ratio under the bound, and within 10 % of it at the study's ss 125 C 1.08 V; supply currents and bound by hand from the diffusions; high-node and bitline diffusions against the committed schematic; a pfet clamp's drains on VSSA | tests/leakage.test leakage-6.1 to 6.5 |
| the model's bound printed by the post script against the model run in the test | tests/standby.test standby-script-3 |
| J_A and J_P at 0.6 V against j.dat by hand (a factor of 2 fails); garbled, short and empty junction sweeps | tests/kit.test kit-1.13, kit-3.7 |
| write drivers against an operating point of both stacks in ngspice at tt 27 C and ff 125 C (30 %, a factor of 2 fails, the node between BLB's nfets within 20 mV); I_wd in both supply currents and the floor by hand; a spec without the sizer's write driver | tests/leakage.test leakage-7.1 to 7.4 |

## Pull-up study, model only
Before the study's simulations (doc/study_pullup.md) we ran attempt 2 of the model over pull-up and clamp
choices at the 30 corner points, with kit fits of the candidate devices made by `::ashground::kit::fitall` into
a scratch folder (two runs of 75 points, 95 s and 86 s; the fits are not committed).
The clamp is diode-connected: a pfet as drawn now (gate and drain on VSSA, nwell on VDD) or an nfet (gate and
drain on VXGND, body on VSS). Least ratio over the 30 points and the spread of VXGND:

| pull-up (W 0.42 um) | clamp | VXGND (V) | least ratio |
|---|---|---|---|
| pfet_01v8_lvt L 0.35 (specified) | pfet_01v8_lvt 29 x 0.70/0.45 (drawn) | 0.287 to 0.339 | 1.16 |
| pfet_01v8_lvt L 0.35 | pfet_01v8_lvt 16 x 0.70/0.45, best inside the window | 0.307 to 0.380 | 1.18 |
| pfet_01v8_lvt L 1.00 | pfet_01v8_lvt 16 x 0.42/1.00, best inside the window | 0.235 to 0.397 | 1.08 |
| pfet_01v8 L 0.35 | nfet_01v8 0.42/4.00 | 0.197 to 0.364 | 2.88 |
| pfet_01v8 L 0.50 | nfet_01v8 0.42/4.00 | 0.197 to 0.324 | 4.73 |
| pfet_01v8_hvt L 0.35 | nfet_01v8 0.42/4.00 | 0.197 to 0.321 | 4.93 |
| pfet_01v8 or pfet_01v8_hvt | any pfet clamp tried (1 to 64 fingers) | spreads of 0.19 V or more, never inside 0.20 to 0.40 V | |

Clamps tried: pfet_01v8_lvt 0.70/0.45 and 0.42/1.00, pfet_01v8 0.42/0.35 and 0.42/1.00, pfet_01v8_hvt 0.42/0.35,
nfet_01v8 and nfet_01v8_lvt 0.42/1.00 and 0.42/4.00, each at 1, 2, 3, 4, 6, 8, 12, 16, 29 and 64 fingers.
No lvt pull-up reaches 4 x with VXGND inside the window. The model puts pfet_01v8 at L 0.50 um and
pfet_01v8_hvt at L 0.35 um, with one nfet_01v8 0.42/4.00 um diode clamp, above 4.7 x, with VXGND 3 mV under
the window at its lowest point, so a longer clamp is the next step. Note that the plan's probe of one pair
with pfet_01v8 pull-ups at L 0.35 um and an nfet_01v8 0.42/1 um clamp simulated at least 4.8 x, where the
model gives 2.88 x with the 0.42/4.00 um clamp. Until the variant is simulated, these figures only rank the
choices. Hold SNM, write margin and area were not computed.

## Sizing of M_X and M_y
lib/ashground/size.tcl sizes the finger counts of the footswitch and the clamp from this model and the spec's
standby targets (ratio 4 x, ground 0.20 to 0.40 V); the spec's finger counts are upper bounds. M_X takes the
most fingers whose least ratio over the 30 points (by the supply current) meets the target, and keeps the
spec's count when none does. Then M_y takes the count that leaves the ground the widest margin inside the window; that margin falls
on one side as the other rises, so the count is found by bisection. The tool prints each count with its
equation and the figures that set it:

| spec | M_X | M_y |
|---|---|---|
| default | 4 x 2.00/0.15 um: 4 x not reached (best 1.16 x) | 29 x 0.70/0.45 um: ground 0.287 to 0.339 V, margin 61 mV, still growing at 29 |
| pull-up study | 4 x 2.00/0.15 um: 4 x not reached by the supply current (best 1.80 x at one finger, fs 125 C 1.08 V, 1.82 x without the write drivers; by I(VSSA) it read 4.23 x) | 1 x 0.42/8.00 um: ground 0.199 to 0.325 V, 1 mV under the window at one finger |

One sizing of M_X and M_y takes 0.8 s (default) to 1.1 s (study), 5 ms a corner point; the column periphery's
equations add about 0.5 s.
