# Standby leakage model

The tool predicts the standby figures of ag_tile from single-device fits of the kit, never from the tile's own
simulation. It follows the reference design ("Low Power-High Performance Embedded SRAM Circuit Techniques with
Enhanced Array Ground Potential", section III, eq. 11 to 13) and takes it to every device that leaks in a
SKY130 cell, where the pull-up dominates (DR-1). The code is lib/ashground/leakage.tcl, the device model is
`::ashground::kit::ioff` in lib/ashground/kit.tcl, and the fits are the committed fixture
views/kit/sky130A_fits.tcl (`make kit`, 78.7 s for 75 points of 5 devices, 4 ngspice runs at once).

## Device model
Every device is taken in weak inversion, in magnitudes (V_SG, V_SD, V_BS for a pfet):

    I = W I_S exp((V_GS - V_TH) / (n V_T)) (1 - exp(-V_DS / V_T))
    V_TH = V_TH0 + gamma (sqrt(psi_F + V_SB) - sqrt(psi_F)) - dV(V_DS)

dV(V_DS) is linear through three fitted points: DIBL x 0.1 V, DIBL x 1.2 V, and the point 0.4 V x DIBL_hi
below it at 0.8 V. DIBL comes from sweeps at V_DS 0.1 and 1.2 V, DIBL_hi from sweeps at 0.8 and 1.2 V
(sweep e, added in this issue). The reference design's eq. 12 is the body term. Its eq. 11 is the sum over
devices.

## Standby balance
With the footswitch off, a cell storing a value leaks from three devices into its pair's ground V:

| device | V_GS | V_DS | V_SB |
|---|---|---|---|
| pull-up of the low node (pfet_01v8_lvt) | 0 | VDD - V | 0 |
| pull-down of the high node (nfet_01v8_lvt) | 0 | VDD - V | V |
| access device of the low node (nfet_01v8_lvt) | -V | VDD - V | V |

The pair's 32 cells feed the footswitch (nfet_01v8, V_GS 0, V_DS V, V_SB 0) and the clamp (pfet_01v8_lvt, gate
and drain on VSSA, so V_SG = V_SD = V, nwell on VDD, V_BS = VDD - V). V is found by bisection over 0 to VDD,
60 halvings, on the sign of load minus sink; a bracket without a sign change is an error. With the
footswitch on, V is 0 and I(VSSA) is the cells' current at 0. The ratio is grounded over raised. Eq. 13 is
the special case of one device type without DIBL, where exp(-dV_TH / (S / ln 10)) = W_MX / (N W_MN).

The post script of the standby bench runs the model at the run's process, temperature and VDD for the spec
that the deck names (`ashground spec NAME` in the log) and prints `leak_model_error` = 100 (model - sim) /
sim, `leak_ratio_model` and `vxgnd_model`. A model that can't run prints no error, so leakage_model fails at
that point. One corner point takes 4.7 ms (30 points in 140 ms, fixture load 2 ms, package load 40 ms).

## Attempts on leakage_model
| attempt | model | leak_model_error over 30 points | points past +/- 25 % | run |
|---|---|---|---|---|
| 1 | DIBL linear from V_DS 0.1 to 1.2 V | +14.9 to +39.6 % | 15 | model against the figures of run "spec3" (tclsh, not committed) |
| 2 | dV through 0.1, 0.8 and 1.2 V (DIBL_hi) | -2.578 to +5.015 % | 0 | `signoff run signoff/ashground.toml -v`, 2026-12-24 12:48 |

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

## Figures of attempt 2
Run of 2026-12-24 12:48 (above). vxgnd is the simulated ground of pair 0; vxgnd_model the model's.

| point | leak_ratio | leak_ratio_model | leak_model_error (%) | vxgnd (V) | vxgnd_model (V) |
|---|---|---|---|---|---|
| ff -40 C 1.08 V | 1.320 | 1.363 | 3.318 | 0.2898 | 0.3021 |
| ff -40 C 1.2 V | 1.306 | 1.344 | 2.901 | 0.3085 | 0.3232 |
| ff 27 C 1.08 V | 1.310 | 1.361 | 3.916 | 0.2990 | 0.3025 |
| ff 27 C 1.2 V | 1.300 | 1.351 | 3.937 | 0.3194 | 0.3241 |
| ff 125 C 1.08 V | 1.215 | 1.273 | 4.785 | 0.2933 | 0.3097 |
| ff 125 C 1.2 V | 1.215 | 1.247 | 2.622 | 0.3148 | 0.3322 |
| fs -40 C 1.08 V | 1.322 | 1.359 | 2.787 | 0.3038 | 0.3023 |
| fs -40 C 1.2 V | 1.309 | 1.344 | 2.683 | 0.3229 | 0.3230 |
| fs 27 C 1.08 V | 1.258 | 1.316 | 4.588 | 0.3016 | 0.3040 |
| fs 27 C 1.2 V | 1.253 | 1.306 | 4.258 | 0.3216 | 0.3252 |
| fs 125 C 1.08 V | 1.147 | 1.204 | 5.015 | 0.2861 | 0.3162 |
| fs 125 C 1.2 V | 1.149 | 1.156 | 0.5948 | 0.3063 | 0.3390 |
| sf -40 C 1.08 V | 12.36 | 12.67 | 2.517 | 0.2821 | 0.3000 |
| sf -40 C 1.2 V | 13.47 | 13.89 | 3.169 | 0.3000 | 0.3212 |
| sf 27 C 1.08 V | 3.083 | 3.120 | 1.199 | 0.2761 | 0.2911 |
| sf 27 C 1.2 V | 3.123 | 3.184 | 1.962 | 0.2960 | 0.3132 |
| sf 125 C 1.08 V | 1.620 | 1.578 | -2.578 | 0.2763 | 0.2880 |
| sf 125 C 1.2 V | 1.614 | 1.592 | -1.397 | 0.2980 | 0.3102 |
| ss -40 C 1.08 V | 1.322 | 1.352 | 2.249 | 0.2784 | 0.2959 |
| ss -40 C 1.2 V | 1.314 | 1.351 | 2.836 | 0.2978 | 0.3185 |
| ss 27 C 1.08 V | 1.274 | 1.293 | 1.516 | 0.2784 | 0.2932 |
| ss 27 C 1.2 V | 1.269 | 1.298 | 2.268 | 0.2985 | 0.3155 |
| ss 125 C 1.08 V | 1.248 | 1.250 | 0.1934 | 0.2775 | 0.2871 |
| ss 125 C 1.2 V | 1.246 | 1.262 | 1.283 | 0.2988 | 0.3089 |
| tt -40 C 1.08 V | 1.297 | 1.331 | 2.619 | 0.2812 | 0.2982 |
| tt -40 C 1.2 V | 1.286 | 1.325 | 3.040 | 0.3000 | 0.3200 |
| tt 27 C 1.08 V | 1.287 | 1.318 | 2.422 | 0.2855 | 0.2985 |
| tt 27 C 1.2 V | 1.279 | 1.313 | 2.639 | 0.3054 | 0.3203 |
| tt 125 C 1.08 V | 1.243 | 1.280 | 3.039 | 0.2876 | 0.2953 |
| tt 125 C 1.2 V | 1.241 | 1.284 | 3.504 | 0.3091 | 0.3171 |

The model's ground sits 0 to 33 mV above the simulated one, and its ratio is up to 5 % high. We have not
traced the remainder. The model leaves out the junction leakage of the cells' diffusions, which no run has
separated yet.

## Tests
| what | test |
|---|---|
| balance of two exponentials against the hand solution (0.345388 V); brackets without a sign change, in both senses | tests/leakage.test leakage-1.1 to 1.3 |
| eq. 13, ideal case: exp(-dV_TH / (S / ln 10)) = W_MX / (N W_MN) to 1e-6, ratio 10 x, and 5 x with M_X twice as wide | leakage-2.1, 2.2 |
| the pull-up's share, the balance to 1e-9, a corner point missing from the fixture | leakage-3.1 to 3.3 |
| the error's sign in both orders, a case just past 25 %, a simulated ratio that is zero, negative or not a number | leakage-4.1 to 4.3 |
| DIBL_hi against a hand calculation from two sweep rows (within 15 %, a factor of 2 fails), the model at V_DS 0.8 V against the sweep (10 %), the three points of dV | tests/kit.test kit-1.10 to 1.12, kit-1.7 |
| the post script: leak_model_error against the model run in the test, no spec named, a spec without its file, a missing SIGNOFF_TEMP | tests/standby.test standby-script-1 to 5 |

## Pull-up study, model only
We ran the model over pull-up and clamp choices at the 30 corner points, with kit fits of the candidate
devices made by `::ashground::kit::fitall` into a scratch folder (two runs of 75 points, 95 s and 86 s; the
fits are not committed, and the model has been checked against simulation only for the default parts).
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

## Not built yet
Sizing M_X and M_y by this model (size.tcl still prints the spec table's sizes) and the pull-up study with its
variant spec stand in signoff/pending (ag:tool:size_by_model, ag:tool:study_pullup).
