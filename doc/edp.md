# Energy-delay optimum of the threshold

The reference design ("Low Power-High Performance Embedded SRAM Circuit Techniques with Enhanced Array
Ground Potential", section II, eq. 6 to 10) picks the threshold that minimises the energy-delay product of a
memory accessed at activity eta (accesses per clock). The tool's optimiser is lib/ashground/edp.tcl, and the
edp bench (benches/edp.tcl, row edp_threshold_shift) runs it with the reference's inputs.

## Model and units
    EDP(V_TH) = (A C_T V_DD^2 + B 10^(-V_TH / S) V_DD) V_DD / (V_DD - V_TH)^2

Both energies are taken per clock cycle, in J, because eq. 6 adds them. The reference gives the switching
power as 20 mW at 1 V and 160 MHz for eta = 1 and writes A C_T = 0.02 eta (eq. 9), leaving out the 1 / f. We
take A C_T = 0.02 eta W / V^2 / 160 MHz, which is 125 pJ a cycle at eta = 1 and 1 V. Eq. 10 already carries
the 1 / f, B = 2 um x 131072 x 0.1 uA/um / 160 MHz = 163.8 pC, so B 10^(-V_TH / S) V_DD is the leakage energy
of a cycle. tau_g = V_DD / (V_DD - V_TH)^2 (eq. 8) is taken in V^-1, so EDP comes out in J/V, and only its
minimum matters.

With a = A C_T and b = B, the derivative is zero where

    b 10^(-V_TH / S) (k (V_DD - V_TH) - 2) = 2 a V_DD,    k = ln 10 / S

The optimiser finds that zero by 60 halvings on the sign of the left side less the right, on 0 to
V_DD - 10 mV. A bracket where the slope is not negative at the low end and positive at the high end is an
error, never an end. The equation also shows why the optimum moves by nearly S per decade of eta: the
factor k (V_DD - V_TH) - 2 changes slowly, so a tenfold a needs a tenfold 10^(-V_TH / S).

## Reference inputs
Run of 2026-12-24 (`signoff sim signoff/ashground.toml edp`; the same at every corner, so the bench has
no_corners):

| eta | optimum V_TH (mV) | with the leakage cut to 1/10 (mV) |
|---|---|---|
| 1e-4 | 481.39 | 389.75 |
| 1e-3 | 389.75 | 296.85 |
| 1e-2 | 296.85 | 203.00 |
| 1e-1 | 203.00 | 108.43 |
| 1 | 108.43 | 13.29 |

vth_shift_per_decade reads 93.24 mV (single decades 91.64 to 94.57 mV), inside the 80 to 120 mV of
edp_threshold_shift. With the cut it is 94.12 mV. At eta = 0.01 the optima are 296.85 and 203.00 mV,
printed beside the reference's 300 and 200 mV (its Fig. 3), which are not tested.

## SKY130
The same optimiser with the kit's devices. For each flavour we take I_S (the current a um at V_GS = V_TH)
and S from its fit at the corner point, and its own threshold as V_TH0 less its DIBL at V_DD, where the fit
leaks exactly W I_S. The leaking width is every cell's pull-down (3.36 um) for an nfet flavour and every
pull-up (0.42 um) for a pfet flavour, 256 cells. The switched capacitance of one access is one wordline and
every bitline at full swing, 0.964 pF from the extracted tile's wiring (views/netlist/<spec>/lines.tcl,
`make lines`; a read swings the bitlines less, and the access devices' junctions are not counted). The clock
is the reference's 160 MHz; a slower clock raises every optimum by about S per decade of f. nfet_01v8 stands
in with the footswitch's fit (2.00/0.15 um), and pfet_01v8_hvt has no fit in the fixture, so it is left out.
The cut is the leakage model's standby ratio at the point (1.31 x for the default spec at tt, 27 C, 1.2 V,
6.16 x for the pull-up study).

At tt, 27 C, 1.2 V (`bin/ashground-sizer SPEC --stage size`, which prints this table):

| eta (a sensor node accessing once in) | cut | nfet_01v8_lvt opt / own | nfet_01v8 | pfet_01v8_lvt | pfet_01v8 | nearest |
|---|---|---|---|---|---|---|
| 1e-2 (100 clocks) | none | 272 / 464 | 337 / 594 | 283 / 229 | 388 / 824 | pfet_01v8_lvt, 55 mV under |
| 1e-2 | default, 1/1.31 | 263 / 464 | 327 / 594 | 273 / 229 | 378 / 824 | pfet_01v8_lvt, 44 mV under |
| 1e-2 | study, 1/6.16 | 209 / 464 | 270 / 594 | 211 / 229 | 326 / 824 | pfet_01v8_lvt, 18 mV over |
| 1e-4 (10^4 clocks) | none | 429 / 464 | 507 / 594 | 465 / 229 | 541 / 824 | nfet_01v8_lvt, 34 mV over |
| 1e-4 | default | 420 / 464 | 497 / 594 | 454 / 229 | 532 / 824 | nfet_01v8_lvt, 43 mV over |
| 1e-4 | study | 367 / 464 | 440 / 594 | 393 / 229 | 481 / 824 | nfet_01v8_lvt, 96 mV over |
| 1e-6 (10^6 clocks) | none | 585 / 464 | 673 / 594 | 643 / 229 | 693 / 824 | nfet_01v8, 79 mV under |
| 1e-6 | default | 576 / 464 | 664 / 594 | 633 / 229 | 684 / 824 | nfet_01v8, 70 mV under |
| 1e-6 | study | 524 / 464 | 608 / 594 | 573 / 229 | 633 / 824 | nfet_01v8, 14 mV under |

(all in mV; opt is the flavour's optimum, own its threshold.)

Over the 30 corner points (tclsh over `::ashground::edp::table` for both specs, 3.7 s; script not
committed), the flavour nearest its optimum:

| eta | cut | nearest flavour (points) | own V_TH less the optimum |
|---|---|---|---|
| 1e-2 | none | nfet_01v8_lvt 18, pfet_01v8_lvt 12 | -125 to +254 mV |
| 1e-2 | default spec's ratio | nfet_01v8_lvt 17, pfet_01v8_lvt 13 | -113 to +321 mV |
| 1e-2 | study's ratio | pfet_01v8_lvt 20, nfet_01v8_lvt 10 | -227 to +318 mV |
| 1e-4 | none | nfet_01v8_lvt 16, pfet_01v8 9, pfet_01v8_lvt 4, nfet_01v8 1 | -60 to +203 mV |
| 1e-4 | default spec's ratio | nfet_01v8_lvt 14, pfet_01v8 7, pfet_01v8_lvt 6, nfet_01v8 3 | -132 to +211 mV |
| 1e-4 | study's ratio | pfet_01v8_lvt 10, nfet_01v8_lvt 10, nfet_01v8 6, pfet_01v8 4 | -242 to +195 mV |
| 1e-6 | none | pfet_01v8 12, nfet_01v8_lvt 8, nfet_01v8 8, pfet_01v8_lvt 2 | -263 to +110 mV |
| 1e-6 | default spec's ratio | pfet_01v8 11, nfet_01v8 9, nfet_01v8_lvt 8, pfet_01v8_lvt 2 | -256 to +111 mV |
| 1e-6 | study's ratio | nfet_01v8_lvt 10, pfet_01v8 10, nfet_01v8 8, pfet_01v8_lvt 2 | -235 to +128 mV |

For a memory accessed once in 10^4 clocks the lvt nfet sits within 34 to 43 mV of its optimum at tt, 27 C
(no cut and the default spec's). Accessed once in 10^6 clocks, every optimum lies near or above the standard
flavours' thresholds, and the lvt pfet (229 mV at tt, 27 C) lies 400 mV or more under its optimum (344 mV
with the study's cut). The default spec's raised ground cuts the leakage by only 1.3 x, so it moves the
optima by about 10 mV; the study's 6.2 x moves them by 60 to 72 mV.

## Tests
| what | test |
|---|---|
| the optimum at eta 0.01 against the hand solution of the derivative (296.85 mV); a factor of 2 in S, a tenfold leakage; the optimum is a minimum; the cut | tests/edp.test edp-1.1 to 1.4 |
| brackets without the minimum on either side; negative S, eta outside 0 to 1, a garbled or missing key | edp-2.1 to 2.3 |
| shifts with unequal values in both orders and unsorted; one-point and repeated sweeps | edp-3.1, 3.2 |
| the bench's figure lines | edp-3.3 |
| line capacitance by hand, pieces of rc nets; garbled, missing and bitline-free netlists | edp-4.1, 4.2 |
