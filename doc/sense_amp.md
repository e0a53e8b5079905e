# Sense amplifier ag_sense_amp

One StrongARM latch senses one column. SAE low precharges the outputs and the internal nodes X1, X2 to
VDD; SAE high turns on the tail and the input pair discharges X1 and X2 at rates set by BL and BLB, and the
cross-coupled latch resolves. OUTP ends high when INP > INN. The outputs go to the output latch that a later
step adds.

| port | direction | meaning |
|---|---|---|
| INP, INN | in | from BL and BLB |
| SAE | in | sense enable, high evaluates |
| OUTP, OUTN | out | complementary result, precharged high |
| VDD, VSS | supply | |

| device | drain | gate | source |
|---|---|---|---|
| tail | TAIL | SAE | VSS |
| A, B (input pair) | X1, X2 | INP, INN | TAIL |
| N1, N2 (latch nfets) | OUTN, OUTP | OUTP, OUTN | X1, X2 |
| P1, P2 (latch pfets) | OUTN, OUTP | OUTP, OUTN | VDD |
| precharge (4) | OUTP, OUTN, X1, X2 | SAE | VDD |

Every nfet body is on VSS and every pfet body on VDD. The dummies are in the schematic as drawn, with
their gates on VSS.

## Sizes
The tool sizes the input pair and the latch nfets by Pelgrom's law (lib/ashground/size.tcl), with A_VT
from the kit's mismatch models. views/kit/sky130A_mismatch.tcl (`make mismatch`, lib/ashground/mismatch.tcl)
holds A_VT from Monte Carlo runs of 200 diode-connected devices a geometry (section tt_mm of the kit's
library, tt, 27 C, seed 1):

| type | A_VT at 1.00/0.50 um | at 2.00/1.00 um | used |
|---|---|---|---|
| nfet_01v8 | 7.47 mV um | 5.93 mV um | 7.47 |
| nfet_01v8_lvt | 7.83 | 7.83 | 7.83 |
| pfet_01v8 | 8.74 | 8.87 | 8.87 |
| pfet_01v8_lvt | 13.58 | 14.29 | 14.29 |

nfet_01v8's two geometries differ by 26 %, because its model card scales the mismatch draw by W/L factors;
the tool takes the larger value.

A first Monte Carlo on the first sizes (input 2 x 1.00/0.50 um, latch 2 x 1.00/0.30 um) gave a sigma of
22.3 mV, three times the input pair's Pelgrom figure. Sensitivity runs with a 10 mV source in one gate put
the latch nfets' threshold mismatch at 1.82 mV of input offset a mV, the input pair's at 1.00 and the latch
pfets' at 0.10. So the sizer sizes both the input pair and the latch nfets, each for half the variance of
sigma = offset / 3, with the spec's offset of 18 mV (half the specification's 36 mV) and latch_gain 2:

    W_input >= (A_VT / s)^2 / L,   W_latch >= (2 A_VT / s)^2 / L,   s = 18 mV / (3 sqrt 2) = 4.24 mV

| part | size | reason |
|---|---|---|
| input pair | 2 x 3.11/0.50 um a device, nfet_01v8 | Pelgrom, 4.24 mV |
| latch nfets | 2 x 15.90/0.39 um, nfet_01v8 | Pelgrom with latch_gain 2, 4.24 mV |
| latch pfets | 2 x 1.00/0.35 um, pfet_01v8_lvt | spec; pfet_01v8 latches resolved 20 uV only after 1.65 us at ss, -40 C, 1.08 V |
| tail | 2 x 2.00/0.30 um, nfet_01v8 | spec |
| precharge | 0.42/0.15 um, pfet_01v8 | spec |

The latch length of 0.39 um is the longest that the balanced latch row below fits in two pitches.

## Floor plan
The cell is exactly two bit-cell pitches wide (6.38 um, centred on the pair of columns), so the column
periphery places one amplifier for every two columns, and about 32 um tall. Rows from the bottom: VDD rail,
precharge row, latch pfets, latch nfets, input pair, tail, SAE and VSS rails.

| row | fingers, left to right | diffusion columns |
|---|---|---|
| input pair | D A B Dm B A D | VSS X1 TAIL X2 X2 TAIL X1 VSS |
| latch nfets | [D N1] [N2 Dm N2] [N1 D] | VSS X1 OUTN, OUTP X2 X2 OUTP, OUTN X1 VSS |
| latch pfets | [P1] [P2] [P2] [P1] | VDD OUTN, OUTP VDD, VDD OUTP, OUTN VDD |

D is an end dummy and Dm a centre dummy, both with their gates on VSS. The input pair is common-centroid
(A B B A about the centre) with a dummy one pitch beyond each end finger; the latch nfets likewise. INP and
INN leave one pitch left and right of the centre on mirrored routes. X1 and X2 carry equal drawn diffusion,
and so do OUTP and OUTN: the first drawing shared one X2 column against two X1 columns and both dummies'
columns, and read a systematic offset of about 170 mV at tt on its own schematic.

What remains: Magic reports no source area for a finger whose drain and source are one net, so each centre
dummy loses half of one X2 region in the extraction (0.435 um^2 in the input row, 2.23 um^2 in the latch
row), and the schematic follows Magic. That leaves a systematic offset without mismatch of 10.4 mV at tt
on the schematic and 14.3 mV on the extracted cell (13.1 to 15.4 mV over the five corners); with the drawn
areas in the schematic it is -0.2 mV.

## Symmetry check
checks/sa_symmetry.py (KLayout's Python module, `make test` runs it on each spec's GDS with `--pair INP
INN`) finds the input pair's fingers by their gate nets: it traces each label through poly, licon, li1,
mcon, metal1, via and metal2, and takes each gate (poly of the net over diffusion inside nsdm) as a finger.
It fails unless:

| check | passes when | tolerance |
|---|---|---|
| count | both nets have the same number of fingers | exact |
| shape | every finger is a rectangle, with the same orientation, L and W | exact |
| centroid | the area-weighted centroids agree in x and in y | 0.005 um, the drawing grid |
| dummies | each end of the row has a dummy gate with the same orientation and L, one row pitch out | 0.005 um |
| route | the two nets' route lengths (conductor area over the layer's minimum width) agree on every layer | 1 % of the longer total |

A check that can't run (a missing or garbled GDS, a missing cell or label, a net without gates) fails.
On ag_sense_amp every check passes (INP and INN at (3.190, 25.020) um, route 30.387 um each). The latch
pair is not checked for route length, because OUTP and OUTN are drain nets as well as gate nets.

## The saoffset bench
benches/saoffset.tcl runs once a mismatch sample on the extracted cell. INP and INN sit at VDD - 25 mV
plus and minus half the differential d; SAE rises at 1 ns. One ngspice session decides d = -200 and
+200 mV first, prints nothing unless they decide differently, then halves the bracket 10 times to 0.5 mV
(with `alter` of the input sources, so the sample's mismatch stays). Each decision is the sign of
v(OUTP) - v(OUTN) 20 ns after SAE, with both outputs first checked at VDD when SAE rose and at least
0.8 VDD apart at the decision. It prints offset, the d at which OUTP turns high (mV, signed).

Run of 2026-12-24 18:22 (`signoff run signoff/ashground.toml -D spec=tile16x16 -v`), 40 samples at tt,
27 C, 1.2 V on the extracted cell:

| figure | value |
|---|---|
| mean offset | +15.19 mV |
| sigma | 5.30 mV |
| mean - 3 sigma to mean + 3 sigma | -0.70 to +31.07 mV |
| sa_offset (limit +/- 36 mV) | 31.07 mV: met |

The mean is the systematic offset of the extraction (14.3 mV without mismatch, above), so |mean| + 3 sigma
misses the sizer's own target of 18 mV while it meets the specification. By hand, Pelgrom gives
sigma = sqrt(4.24^2 + 4.24^2) = 6.0 mV for the input pair and the latch nfets with latch_gain 2, against
5.30 mV from the 40 samples. With the decision read 100 ns after SAE the 40 samples took 5 min 14 s of wall
clock on 8 cores (39 core-min); read after 20 ns, which gave the same offsets, the whole spec check with
every bench took 183 s.

## Planted fault
tests/faults/sa_half_width.patch ties the input row's column between A's last finger and its end dummy to
TAIL, so A keeps one working finger of two, in layout and schematic both.

The same run's faults check caught it: sa_offset read 142.82 to 176.24 mV (mean + 3 sigma 176.24 mV,
mean 159.5 mV, sigma 5.6 mV), inside the +/- 200 mV bracket, so the offset was measured and not clipped.
Less the clean mean of 15.2 mV, the fault adds 144 mV. A second simulation, a DC sweep of the faulted input
pair alone at the start of evaluation (X1 and X2 at VDD, the tail on, INN at VDD - 25 mV, tt, 27 C), puts
A's current equal to B's at INP - INN = 135.8 mV, 6 % under the bench's figure.

## Tests
| what | test |
|---|---|
| Pelgrom sizes of the input pair and latch nfets by hand; half the offset target gives four times the width; missing mismatch fixture or type | tests/size.test sizer-5.1 to 5.3 |
| sigma and A_VT by hand from made-up V_GS lists, a factor of 2 in sigma, garbled and missing ngspice output, the fixture | tests/mismatch.test |
| the search on a made-up decision (13.37 mV), an offset of 150 mV measured, brackets deciding alike in every order, garbled, missing and unresolved output | tests/saoffset.test |
| the symmetry check on synthetic rows: clean, turned 90 degrees, a centroid 5 nm and 6 nm off, either dummy removed, dummies two pitches out, 3 against 2 fingers both ways, one finger at half width, a longer strap, missing, garbled and truncated files, no labels, a shorted pair | tests/sa_symmetry.test |
| spec keys of the amplifier | tests/spec.test spec-2.33 to 2.38 |
