# Sense amplifier ag_sense_amp

One StrongARM latch senses one column. SAE low precharges the outputs and the internal nodes X1, X2 to
VDD slowly, through the 0.42/0.15 um pfet_01v8 precharge devices; SAE high turns on the tail and the input pair
discharges X1 and X2 at rates set by BL and BLB, and the cross-coupled latch resolves. OUTP ends high when
INP > INN. The outputs go to the output latch ag_output_latch (doc/periphery.md).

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

Every nfet body is on VSS and every pfet body on VDD. The dummies are poly over field with their gates
on VSS, so they are no devices and the schematic has none.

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

The latch rows below fit two pitches up to a latch length of 0.45 um.

By hand, Pelgrom puts the input-referred sigma at sqrt(4.16^2 + 4.38^2 + 2.06^2) = 6.4 mV, with A_VT at
the drawn geometries. We ran the fixture's Monte Carlo deck (lib/ashground/mismatch.tcl, section tt_mm,
27 C, seed 1, 200 diode-connected instances a geometry) at those geometries in a scratch folder on
2026-12-25; the committed fixture keeps its two geometries.

| devices | drawn finger | A_VT | sigma of the pair | weight | input-referred |
|---|---|---|---|---|---|
| input pair, nfet_01v8 | 3.11/0.50 um, 2 fingers | 5.19 mV um | 4.16 mV | 1 | 4.16 mV |
| latch nfets, nfet_01v8 | 15.90/0.39 um, 2 fingers | 5.46 mV um | 2.19 mV | 2 (latch_gain) | 4.38 mV |
| latch pfets, pfet_01v8_lvt | 1.00/0.35 um, 2 fingers | 12.55 and 11.78 mV um (two groups of 200) | 20.6 mV | 0.10 (sensitivity run) | 2.06 mV |

A_VT of nfet_01v8 at the drawn fingers is 30 % under the table's 7.47 mV um, because the card scales the
mismatch draw with W and L, so the sizer's widths carry that margin. The second simulation of the review put
the latch pfets at 2.1 to 3.4 mV of input offset and the latch nfets at 1.7 to 2.2 mV. With those in place of
the weights above the estimate is 5.1 to 5.8 mV. The 40 samples on the final drawing give 7.34 mV, so the
hand estimate reads 13 to 30 % low. The weights come from sensitivity runs on the first sizes and were not
repeated on this drawing.

## Floor plan
The cell is exactly two bit-cell pitches wide (6.56 um, centred on the pair of columns), so the column
periphery places one amplifier for every two columns, and 31.0 um tall. Rows from the bottom: VDD rail,
precharge row, latch pfets, latch nfets, input pair, tail, SAE and VSS rails.

| row | fingers, left to right (islands in brackets) | diffusion columns |
|---|---|---|
| input pair | D [A B] Dm [B A] D | X1 TAIL X2, X2 TAIL X1 |
| latch nfets | D [N1] [N2] Dm [N2] [N1] D | X1 OUTN, OUTP X2, X2 OUTP, OUTN X1 |
| latch pfets | [P1] [P2] [P2] [P1] | VDD OUTN, OUTP VDD, VDD OUTP, OUTN VDD |

D is an end dummy and Dm a centre dummy. Each is poly over field as long as the row's gates, 0.075 um
(poly.4) from the islands beside it, with its gate on VSS. The input pair is common-centroid (A B B A about
the centre) and the latch nfets likewise, so X1 ends every island at the outside and X2 at the centre. In
the input and latch rows an island ends 0.14 um past its contact column, which makes an end region exactly
as large as a region shared by two gates (0.28 um between gate and edge). No finger has drain and source on
one net, so Magic reports every region as drawn and the schematic, which splits each shared region between
its two gates, carries the same areas. In the extraction of the default spec:

| net | nfet AD + AS | nfet PD + PS | pfet AD + AS | pfet PD + PS |
|---|---|---|---|---|
| X1, X2 | 10.6456 um^2 each | 78.28 um each | 0.1197 um^2 each | 1.41 um each |
| OUTP, OUTN | 8.9040 um^2 each | 64.72 um each | 0.7197 um^2 each | 6.61 um each |

Two earlier drawings did not manage this. The first shared one X2 column against two X1 columns and read a
systematic offset of about 170 mV at tt on its own schematic. The second kept the dummies on diffusion
with a centre dummy between two X2 columns. Magic gives no source area to a finger whose drain and source
are one net, so X2 lost half a region in each row (0.435 and 2.23 um^2), and the extracted cell read
14.3 mV.

The wiring is drawn for equal loads as well. INP leaves the A bar over the innermost finger left of the
centre, and INN leaves the B bar as far right of its right finger as INP stands right of its left A finger,
so that both gate nets reach their fingers through the same lengths of bar (0.78 and 2.49 um). OUTP and
OUTN run on metal2 from the bottom edge straight up to their straps in the latch gap, both to the upper strap's height, and the gap straps sit between two VDD straps, so that
each output has VDD on one side and the other output on the other. The VSS li1 column over each end
dummy is matched by one over the centre dummies, so that X1 and X2 columns each have VSS beside them.

## Systematic offset
Without mismatch the offset on the schematic is -0.2 mV at tt. On the extracted cell it is larger, from
the wiring alone. Run of 2026-12-25 03:41 (`signoff sim signoff/ashground.toml saoffset -D spec=tile16x16
-j 3`), searched to 0.05 mV:

| corner | offset_systematic |
|---|---|
| tt | +3.442 mV |
| ss | +2.856 mV |
| ff | +4.126 mV |
| sf | +4.224 mV |
| fs | +2.808 mV |

sa_systematic_offset (limit +/- 1 mV) is missed at every corner. On the tt deck, dropping every wiring
capacitance leaves +1.10 mV (+0.02 mV with the resistance shorted too). Shorting every wiring resistance
left +1.10 mV in one run and +2.22 mV in a second run on the same drawing, and we have not traced the
difference. Most of the capacitive part is SAE: Magic gives OUTN 0.676 fF to SAE against 0.611 fF for OUTP,
and cutting SAE's metal2 down the centre between 5 and 21 um (over the latch nfets) takes 52 aF off that
difference. The centre track passes 0.41 um from the N2 gates (OUTN) and 1.63 um from the N1 gates
(OUTP). A metal1 screen over the X columns did not change it. Of the resistive part, about 0.9 mV is in the
INP, INN and TAIL routes and 0.5 mV in X1 and X2.

We split the tt figure further on copies of the tt deck of a run on the same drawing (`signoff sim
signoff/ashground.toml saoffset -D spec=tile16x16 -j 3 --samples 0`, 2026-12-25 03:49), each with one group
of wiring elements removed or shorted to 1 mOhm and searched by benches/saoffset.tcl as it is:

| change to the extracted netlist | offset_systematic at tt |
|---|---|
| none | +3.442 mV |
| every coupling to SAE removed | +0.952 mV |
| SAE to OUTP and OUTN removed | +0.708 mV |
| SAE to OUTP alone removed (0.614 fF) | +31.470 mV |
| SAE to OUTN alone removed (0.678 fF) | -27.271 mV |
| SAE to X1 and X2 removed | +3.735 mV |
| SAE to INP, INN or TAIL removed | +3.442 mV |
| INP and INN routes shorted | +2.563 mV |
| X1 and X2 routes shorted | +2.808 mV |
| TAIL route shorted | +3.540 mV |

So SAE to the outputs carries about 2.7 mV, close to 0.045 mV for every aF that OUTN has over OUTP,
and the two must agree to about 10 aF (0.45 mV) once the other parts are balanced. The input gate routes
carry 0.9 mV. In the rc netlist the INP fingers sit 793 and 488 Ohm from the pin and the INN fingers 395
and 611 Ohm. The X routes carry 0.6 mV, although the drain-to-latch resistances agree to about 1 %
(971 Ohm mean on X1, 960 Ohm on X2).

We also tried SAE on metal3, down both halves over the gap between the N1 and N2 islands (each half of the
latch rows mirrors there, OUTP onto OUTN and X1 onto X2), with the X tracks moved onto the same axes and
SAE's metal2 removed (the same command, runs of 2026-12-25 03:54 and 03:57). It made matters worse, so it was
not kept:

| SAE wiring | C(SAE, OUTN) | C(SAE, OUTP) | offset_systematic, five corners |
|---|---|---|---|
| metal2 down the centre (previous drawing) | 0.678 fF | 0.614 fF | +2.81 to +4.22 mV |
| metal3 on both axes, metal3 bar under the precharge row to a pc at the centre | 0.727 fF | 0.602 fF | +4.42 to +6.91 mV |
| the same, with pcs at both ends of the precharge bar and no metal3 bar | 0.634 fF | 0.524 fF | +3.98 to +6.27 mV |

The last drawing also failed DRC (licon.8a at the bar's ends). In Magic's extraction a floating piece of
metal3 over the latch rows in the left half alone couples more to OUTN than to OUTP (0.254 against
0.242 fF between 5.0 and 21.2 um), and the pieces' couplings do not add up to the whole track's, so the
imbalance is not where the drawing's mirror suggests.

The source is the mirror itself. The mirror about the cell's centre maps OUTN onto OUTN, so a track on the
centre line sees the N2 gates (OUTN) of both halves 0.41 um away and OUTP only further out. Only the mirror
of each half about the gap between its N1 and N2 islands swaps OUTP with OUTN and X1 with X2, and it maps
the centre onto x = 0.48 um and 5.90 um. On a drawing with SAE on metal2 at the centre and at both of those
places, floating pieces of each track over the latch nfets (5.2 to 20.8 um, Magic's capacitance extraction
with the kit's magicrc) read:

| piece over the latch nfets | C to OUTN | C to OUTP | C to X1 | C to X2 |
|---|---|---|---|---|
| centre track | 143.5 aF | 94.4 aF | 588.7 aF | 754.1 aF |
| left track | 54.8 aF | 71.8 aF | 630.1 aF | 0 |
| right track | 54.8 aF | 71.8 aF | 82.7 aF | 547.4 aF |

The side tracks' X couplings are mostly to the X1 and X2 metal2, 1.1 um away. We now draw SAE down both
sides from the rail to a metal1 strap under the precharge row, which feeds the precharge bar's pc at the
centre, and up the centre from that pc over the latch rows, with no jog. We also moved INN's pc so that
its gate resistances match INP's. Each step on the tt deck of the default spec (2026-12-25 04:05 to 04:16),
its extracted netlist searched by benches/saoffset.tcl:

| drawing | C(SAE, OUTN) | C(SAE, OUTP) | C(SAE, X1) | C(SAE, X2) | offset_systematic at tt |
|---|---|---|---|---|---|
| previous | 677.7 aF | 613.9 aF | 935.0 aF | 958.4 aF | +3.442 mV |
| left track alone at 0.40 um, to a strap under the precharge row | 184.5 aF | 185.4 aF | 864.4 aF | 43.2 aF | +3.442 mV |
| three tracks, side tracks at 0.48 um, left jog kept | 827.4 aF | 806.5 aF | 1851.1 aF | 1692.0 aF | +3.003 mV |
| three tracks, strap under the precharge row | 856.6 aF | 836.6 aF | 1685.8 aF | 1609.3 aF | +2.417 mV |
| the same, INN's pc moved | 856.6 aF | 836.6 aF | 1681.8 aF | 1609.3 aF | +1.050 mV |
| side tracks at 0.38 um | 845.4 aF | 828.1 aF | 1601.2 aF | 1560.9 aF | +0.708 mV |
| side tracks at 0.33 um (drawn) | 839.6 aF | 823.2 aF | 1573.2 aF | 1539.0 aF | +0.659 mV |

With SAE alone on the left, the outputs agree to 1 aF, but X1 has 821 aF more than X2, and removing SAE's
couplings to X1 and X2 from that netlist moves the offset from +3.442 to -3.198 mV, about 0.008 mV an aF.
The side tracks stand 0.15 um further out than the image, which takes X1's excess from 72 to 34 aF. Run of
2026-12-25 04:29 on the drawing (`signoff sim signoff/ashground.toml saoffset -D spec=tile16x16 -j 3
--samples 0`), searched to 0.05 mV:

| corner | offset_systematic |
|---|---|
| tt | +0.659 mV |
| ss | +0.610 mV |
| ff | +0.708 mV |
| sf | +0.610 mV |
| fs | +0.659 mV |

sa_systematic_offset is met at every corner. What remains is OUTN's 16 aF over OUTP and X1's 34 aF over X2,
together about 1.0 mV by the two slopes above, so by that estimate the rest of the wiring gives about
-0.3 mV. We have not split it further, and the X routes (0.6 mV before) are as they were.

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

A dummy is the nearest other poly beyond the end finger, on diffusion or over field. It must cross the
whole row with the fingers' L, stand one pitch out or up to 0.075 um (poly.4) further, and stand at the
same spacing at both ends, to 0.005 um.

With `--nodes A B` the check also traces two drain nets down through licon to their diffusion regions and
compares them (`make test` passes `--nodes X1 X2 --nodes OUTP OUTN`):

| check | passes when | tolerance |
|---|---|---|
| diffusion | drawn area and perimeter of the nets' regions are equal for nfets and for pfets, and no gate has one of the nets on both sides | exact |

A check that can't run (a missing or garbled GDS, a missing cell or label, a net without gates or without
diffusion) fails. On ag_sense_amp every check passes (INP and INN at (3.280, 25.020) um, route 32.245 um
each, dummies 0.855 um from the end fingers, diffusion as in the table above). The latch pair is not
checked for route length, because OUTP and OUTN are drain nets as well as gate nets.

## The saoffset bench
benches/saoffset.tcl runs once a mismatch sample on the extracted cell. INP and INN sit at VDD - 25 mV
plus and minus half the differential d; SAE rises at 1 ns. One ngspice session decides d = -200 and
+200 mV first, prints nothing unless they decide differently, then halves the bracket 10 times to 0.5 mV
(with `alter` of the input sources, so the sample's mismatch stays). Each decision is the sign of
v(OUTP) - v(OUTN) 20 ns after SAE, with both outputs first checked at VDD when SAE rose and at least
0.8 VDD apart at the decision. It prints offset, the d at which OUTP turns high (mV, signed).

The kit header tells a mismatch sample (MC_MM_SWITCH 1) from a run without (0), and a header that sets it
other than once fails the run. A run without mismatch searches 13 bisections to 0.05 mV and prints the
same value again as offset_systematic, for the row sa_systematic_offset at each of the five corners. So
the systematic figure costs one run a corner and none in the 40 samples.

| figure | printed in | row |
|---|---|---|
| offset | every run | sa_offset (40 samples at tt, 3 sigma about the mean) |
| offset_systematic | runs without mismatch | sa_systematic_offset (every corner, +/- 1 mV) |

Run of 2026-12-25 03:41 (above), 40 samples at tt, 27 C, 1.2 V on the extracted cell:

| figure | value |
|---|---|
| mean offset | +5.25 mV |
| sigma | 7.85 mV |
| mean - 3 sigma to mean + 3 sigma | -18.28 to +28.79 mV |
| sa_offset (limit +/- 36 mV) | 28.79 mV: met |

On the present drawing, with SAE down both sides (Systematic offset), the 40 samples read a mean of
2.33 mV, sigma 7.34 mV and -19.67 to +24.34 mV, so sa_offset is met at 24.34 mV (run of 2026-12-25
04:33, `signoff sim signoff/ashground.toml saoffset -D spec=tile16x16 -j 3 --corner tt --samples 40`).
The mean is 1.4 standard errors (1.16 mV) above the systematic 0.66 mV.

The hand estimate of 6.2 mV (Sizes) is 21 % under the 7.85 mV of the samples. The previous drawing gave
5.30 mV on its 40 samples (run of 2026-12-24 18:22). Its dummies on diffusion loaded X1 and X2 with their
overlap and junction capacitance, and without that load the latch may fire after less gain of the input
pair. We have not run the sensitivity runs again to confirm this. The run took 118.7 s of wall clock on
3 jobs and 5.8 core-min (user and system time, 40 samples and the five runs without mismatch).

## Planted fault
tests/faults/sa_half_width.patch ties the input row's last column, beside A's last finger at the right
end, to TAIL, so A keeps one working finger of two, in layout and schematic both.

We judged its row by hand on a copy with the patch applied (`make layout netlist SPEC=spec/tile16x16.tcl`,
then `signoff sim signoff/ashground.toml saoffset -D spec=tile16x16 --corner tt --samples 40 -j 3`, run of
2026-12-25 03:44). sa_offset read 129.79 to 177.30 mV (mean + 3 sigma 177.30 mV, mean 153.5 mV, sigma
7.92 mV), inside the +/- 200 mV bracket, so the offset was measured and not clipped, and the row fails.
Less the clean mean of 5.25 mV, the fault adds 148.3 mV. A second simulation on the previous drawing, whose
input devices are the same, a DC sweep of the faulted input pair alone at the start of evaluation (X1 and
X2 at VDD, the tail on, INN at VDD - 25 mV, tt, 27 C), puts A's current equal to B's at INP - INN =
135.8 mV, 8 % under the bench's figure.

## Tests
| what | test |
|---|---|
| Pelgrom sizes of the input pair and latch nfets by hand; half the offset target gives four times the width; missing mismatch fixture or type | tests/size.test sizer-5.1 to 5.3 |
| sigma and A_VT by hand from made-up V_GS lists, a factor of 2 in sigma, garbled and missing ngspice output, the fixture | tests/mismatch.test |
| the search on a made-up decision (13.37 mV), an offset of 150 mV measured, brackets deciding alike in every order, garbled, missing and unresolved output | tests/saoffset.test |
| the symmetry check on synthetic rows: clean, turned 90 degrees, a centroid 5 nm and 6 nm off, either dummy removed, dummies two pitches out, 3 against 2 fingers both ways, one finger at half width, a longer strap, missing, garbled and truncated files, no labels, a shorted pair | tests/sa_symmetry.test |
| dummies over field 0.075, 0.080 and 0.081 um past one pitch, one over field and one on diffusion both ways; drain diffusion equal, one column more on X1 and on X2, a gate between two X2 columns, a net without diffusion or label | tests/sa_symmetry.test sa-7.1 to 8.4 |
| the mismatch switch read from the header, missing, doubled or not 0 or 1; offset_systematic printed only without mismatch, 0.03 mV past and inside 1 mV in both senses, 13 bisections against 10, garbled and missing output | tests/saoffset.test saoffset-mismatch-1 to saoffset-systematic-4 |
| spec keys of the amplifier | tests/spec.test spec-2.33 to 2.38 |
