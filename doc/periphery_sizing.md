# Sizing of the column periphery's precharge and write driver

Each column has a precharge on VDDA (pfets from BL and BLB to VDDA, gates on PRE_B) and a write driver on VDDP
(two nfet stacks, BL through nfet(WEN) and nfet(DINB) to VSS, BLB through nfet(WEN) and nfet(DIN)). The spec
gives each part's type, length and time (`periphery`, 1.0 ns on both specs), and the sizer
(lib/ashground/size.tcl, `::ashground::size::periphery`) chooses the finger width and count at ss, 125 C and
0.9 x vdd (VDDA = VDDP = 1.08 V), the point `slow` of size.tcl. That point is not the slowest one for either
part (Corners, below). The sizes go into the sizes dict as `precharge` and `write_driver` {type w l nf}, and
the sizer prints each with its equation and time.

## Equation
Both parts move one bitline through its swing:

    t = integral of C_BL(V) dV / I(V)

- precharge: V_BL from 0 to VDDA - 50 mV, the pfet at V_SG = VDDA and V_SD = VDDA - V_BL;
- write driver: V_BL from VDDA to 0.1 VDDA, both nfets at V_GS = VDDP. The node between them is solved at each
  step so that the upper nfet (V_GS and V_DS less that node, body effect from the fit's gamma) carries what
  the lower one does.

The integral is taken over 200 steps. With a constant C_BL and a current that is I_on in saturation and
follows the square law below V_dsat, it is the closed form

    t = C_BL / I_on [(V_DD - V_dsat) + V_dsat / 2 ln(2 V_dsat / dV - 1)]

(tests/size.test sizer-6.5 checks the two against each other to 0.5 %). We do not size by the closed form,
because the pfet's current falls with V_SD, and the closed form with the current at the start of the swing
(38.4 uA/um) reads 0.759 ns for the precharge where the integral reads 0.997 ns.

The currents are the kit's own output curves (drive decks, below) at the part's finger width. Each part takes
the fewest fingers of at most 2.00 um that meet its time, then the least width on the 0.01 um grid (at least
0.42 um), and the result is checked against the model bins. The two parts load each other's bitline, so they
are sized in turn until neither changes. Left out, all of which make the real bitline faster or are small:

- the equaliser's help during the precharge (BLB is already at VDDA);
- the selected cell during a write, which fights the driver through its access device;
- the driving nfets' own channel charge.

## Bitline capacitance
C_BL is the extracted wiring of the longest bitline and the kit capacitance of every device on it at its own
bias. The wiring is `bl_max` of views/netlist/<spec>/lines.tcl (from `make lines`), 31.16 fF, where the mean
of the 16 bitlines is 28.61 fF and the longest BLB 30.94 fF. The odd columns' bitlines run down over the row
of even sense amplifiers (doc/periphery.md), so they are the longer ones. A lines.tcl without `bl_max` is an
error naming the file and the key.

The drains take their AD and PD from the netlist lines that the tool writes: the bit cell's access drain
(bitcell_devices) and the finger stacks of the precharge, equaliser and write driver (stack_devices, drain on
BL). The sense amplifier's input gates take their area from its sizes (2 x 3.11/0.50 um a side). The means
over each swing at ss, 125 C, 1.08 V, with the sizes of the next section:

| load | devices | precharge swing (fF) | write swing (fF) |
|---|---|---|---|
| wiring | extracted ag_tile with its column periphery, longest BL | 31.16 | 31.16 |
| access drains | 16 x nfet_01v8_lvt, AD 0.1197 um^2, PD 1.41 um | 5.17 | 5.04 |
| precharge | pfet_01v8 2 x 1.27 um, one shared drain | 0.95 | 0.97 |
| equaliser | pfet_01v8 0.42 um | 0.28 | 0.29 |
| write driver | upper nfet_01v8 1.63 um | 1.41 | 1.38 |
| sense amplifier | gates of nfet_01v8 2 x 3.11/0.50 um | 17.71 | 18.91 |
| C_BL | | 56.7 | 57.7 |

The sense amplifier's gates are taken with drain, source and body at 0, which gives them the most channel
charge. In the amplifier the tail is off and the source floats, so this is an upper bound.

## Kit data
Two sections of views/kit/sky130A_fits.tcl, written by `make kit` (lib/ashground/kit.tcl):

- `caps`: an AC deck a device and point (1 MHz, bias 0 to 1.2 V by 0.1 V) on the drains of three devices that
  are off and on the gate of a fourth. The kit counts the gate edge in PD (permod = 1), so a drain carries
  C = CJ_A AD + CJ_P (PD - W) + CJ_W W, where CJ_W holds the gate-edge junction and the gate overlap, and
  C_G is the gate's capacitance a um^2 with drain, source and body at 0. The devices are the access device at
  its own size and pfet_01v8 0.15, nfet_01v8 0.15 and nfet_01v8 0.50 at 2.00 um, at all 15 points.
- `drive`: output curves |I_D| / W over V_DS 0 to 1.2 V by 0.05 V at V_GS 0.48 to 1.2 V by 0.12 V (a grid that
  holds both supplies, 1.08 and 1.2 V), at all 15 points, for each sized type at both ends of every model bin
  between the least and the widest finger (0.42, 0.54, 0.55, 0.99, 1.00 and 2.00 um). Between the two widths
  of one bin the current a um is linear in 1 / W, as the bin's parameters are. Across a bin's edge it is not
  (nfet_01v8 carries 77.8 uA/um at W 0.99 um and 76.5 at 1.00 um at ss, 125 C), and a single reference width
  put the write equation about 10 % short.

The sized types are also fitted, as every device is, at 2.00 um and at 1.00 um (the ends of the bin of 2.00 um)
for the leakage model's write-driver term (doc/leakage.md). That term reads these fits at each of the 30
points and none of the drive data. The fixture holds 150 fits, 60 capacitance points and 180 drive points
(620 kB). `make kit` took 616 s with 2 ngspice runs at once (19.0 min user, 0.8 min sys: 19.9 core-min), and
every fit and capacitance row, and the 12 drive rows at ss, 125 C, came out identical to the earlier fixture.

Checks of the kit data:

| check | result | test |
|---|---|---|
| CJ_A of nfet_01v8 at tt, 27 C, 0.6 V against the model card by hand (1.0351 fF/um^2) | 1.0351 fF/um^2 | tests/kit.test kit-6.2 |
| charge of an access drain over a ramp of 0 to 1.2 V, fixture against a transient in ngspice | 0.3446 / 0.3432 fC | kit-6.3 |
| charge of a sense amplifier finger's gate (3.11/0.50 um, fitted at 2.00 um) over the same ramp | 11.000 / 11.000 fC | kit-6.3 |
| nfet_01v8 1.35/0.15 um at ss, 125 C, V_GS 1.08 V, V_DS 1.08, 0.5, 0.1 V, drive decks against a dc sweep | 84.2, 71.6, 31.9 / 84.5, 71.8, 31.9 uA/um | kit-6.7 |
| pfet_01v8 1.01/0.15 um, the same | 38.7, 30.2, 9.90 / 38.7, 30.2, 9.90 uA/um | kit-6.7 |
| nfet_01v8 1.81/0.15 um at sf, -40 C, the same | 140.7, 117.0, 60.6 / 140.8, 117.1, 60.6 uA/um | kit-6.9 |
| pfet_01v8 1.84/0.15 um at sf, -40 C, the same | 9.46, 4.34, 1.85 / 9.48, 4.35, 1.86 uA/um | kit-6.9 |

## Figures
Both specs give the same sizes, because their bitlines are the same (longest BL 31.157 fF on both):

| part | size | W that meets 1.0 ns exactly | equation at ss, 125 C, 1.08 V | 0.01 um narrower | ngspice of the column |
|---|---|---|---|---|---|
| precharge | pfet_01v8 2 x 1.27/0.15 um | 2.533 um | 0.997 ns | 1.005 ns | 1.000 ns |
| write driver | nfet_01v8 1 x 1.63/0.15 um | 1.630 um | 1.000 ns | 1.007 ns | 0.983 ns |

The last column is a transient of both bitlines of one column in ngspice with the sized parts and every load
of the table above (tests/size.test sizer-7.1, which allows 10 %). The transient starts from an operating
point with the bitlines held at their initial voltages. It must not use uic: with uic the devices' charge
starts out of step with their nodes, and a written bitline carrying the drains of 9 x 1.84 um of precharge
rose from 1.08 to 1.33 V in its first 30 ps, so the write read 1.244 ns instead of 0.968 ns (fs, 125 C). The
first sizes (precharge 2 x 1.01 um, write driver 1 x 1.35 um, wiring 19.43 fF) were checked with uic, and
their write read 1.048 ns against 0.993 ns by the equation. Without uic it reads 0.976 ns.

## Corners
The equation and the same column in ngspice at 1.08 V, with the sizes above:

| point (1.08 V) | precharge, equation / ngspice | write driver, equation / ngspice |
|---|---|---|
| ss, 125 C | 0.997 / 1.000 ns | 1.000 / 0.983 ns |
| ss, 27 C | 1.681 / 1.674 ns | 0.976 / 0.955 ns |
| ss, -40 C | 3.693 / 3.657 ns | 0.969 / 0.945 ns |
| sf, -40 C | 5.614 / 5.533 ns | 0.566 / 0.553 ns |
| fs, 125 C | 0.690 / 0.694 ns | 1.039 / 1.016 ns |
| fs, -40 C | 1.322 / 1.315 ns | 1.019 / 0.991 ns |

Of the 30 points, the precharge is slowest at sf, -40 C, 1.08 V (5.61 ns) and the write driver at fs, 125 C,
1.08 V (1.039 ns). The cold pfet at 1.08 V is barely on: its fit's V_TH0 is 1.03 V at sf, -40 C, and it
carries 9.5 uA/um at V_SD 1.08 V against 38.4 uA/um at ss, 125 C. Sized by the equation at the worst of the
30 points, each part for the other's drains, both specs would need:

| part | size | W that meets 1.0 ns exactly | worst point | equation there / ngspice | at ss, 125 C, 1.08 V |
|---|---|---|---|---|---|
| precharge | pfet_01v8 9 x 1.84/0.15 um | 16.497 um | sf, -40 C, 1.08 V | 0.997 / 0.995 ns | 0.169 ns |
| write driver | nfet_01v8 1 x 1.81/0.15 um | 1.803 um | fs, 125 C, 1.08 V | 0.995 / 0.968 ns | 0.971 ns |

C_BL at the precharge's worst point is 59.9 fF (wiring 31.16, access 3.88, precharge 6.43, equaliser 0.28,
write driver 1.17, sense amplifier 16.98 fF). Eight fingers of 2.00 um read 1.031 ns there (1.032 ns in
ngspice). The precharge cell (lib/ashground/layout/ag_column.tcl) draws at most 8 fingers of 2.00 um, so the
sizer keeps ss, 125 C until the layout or the spec changes.

## Tests
| what | test |
|---|---|
| both parts by their equations, printed with their sizes and times | tests/size.test sizer-6.1 |
| each part meets its time, and a finger 0.01 um narrower misses it | sizer-6.2 |
| a time met by one finger of 2.00 um takes it, 0.1 % less takes two | sizer-6.3 |
| one finger for a slow part, four or more for a fast one, the least finger for a very slow one | sizer-6.4 |
| the integral against the closed form on a made-up swing (0.5 %) | sizer-6.5 |
| a missing or garbled lines.tcl or one without bl_max, a fixture without caps, drive or a point, each named in the error | sizer-6.6 |
| both equations against a transient of the column in ngspice at ss, 125 C (10 %, a factor of 2 fails) | sizer-7.1 |
| the precharge at sf, -40 C and the write driver at fs, 125 C against the same transient (10 %, a factor of 2 fails) | sizer-7.2 |
| capacitance and drive decks, their parsers and the fixture sections (above), every drive width at 15 points | tests/kit.test kit-6.1 to 6.9 |
