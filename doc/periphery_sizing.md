# Sizing of the column periphery's precharge and write driver

Each column has a precharge on VDDA (pfets from BL and BLB to VDDA, gates on PRE_B) and a write driver on VDDP
(two nfet stacks, BL through nfet(WEN) and nfet(DINB) to VSS, BLB through nfet(WEN) and nfet(DIN)). The spec
gives each part's type, length and time (`periphery`, 1.0 ns on both specs), and the sizer
(lib/ashground/size.tcl, `::ashground::size::periphery`) chooses the finger width and count so that the
slowest of the 30 points of the standby rows (5 processes, -40, 27 and 125 C, VDDA = VDDP = 1.2 and 1.08 V)
meets that time. The sizes go into the sizes dict as `precharge` and `write_driver` {type w l nf}, and the
sizer prints each with its equation, its worst point and time, and its time at ss, 125 C, 1.08 V beside them.

The precharge is pfet_01v8_lvt at L 0.35 um on both specs. A pfet_01v8 at L 0.15 um is barely on at sf,
-40 C, 1.08 V, and sized there it needs more fingers than the precharge cell draws (Choice of the precharge,
below). The equaliser stays pfet_01v8 0.42/0.15 um.

## Equation
Both parts move one bitline through its swing:

    t = integral of C_BL(V) dV / I(V)

- precharge: V_BL from 0 to VDDA - 50 mV, the pfet at V_SG = VDDA and V_SD = VDDA - V_BL.
- write driver: V_BL from VDDA to 0.1 VDDA, both nfets at V_GS = VDDP. The node between them is solved at each
  step so that the upper nfet (V_GS and V_DS less that node, body effect from the fit's gamma) carries what
  the lower one does.

The integral is taken over 200 steps at every one of the 30 points, and the part's time is the longest of
the 30. With a constant C_BL and a current that is I_on in saturation and follows the square law below
V_dsat, it is the closed form

    t = C_BL / I_on [(V_DD - V_dsat) + V_dsat / 2 ln(2 V_dsat / dV - 1)]

(tests/size.test sizer-6.5 checks the two against each other to 0.5 %). We do not size by the closed form,
because the pfet's current falls with V_SD. At the precharge's worst point the closed form with the current at
the start of the swing (28.5 uA/um) reads 0.767 ns where the integral reads 0.999 ns.

The currents are the kit's own output curves (drive decks, below) at the part's finger width. Each part takes
the fewest fingers of at most 2.00 um whose worst time meets its time, then the least width on the 0.01 um
grid (at least 0.42 um), and the result is checked against the model bins. The two parts load each other's
bitline, so they are sized in turn until neither changes. Left out, all of which make the real bitline faster
or are small:

- the equaliser's help during the precharge (BLB is already at VDDA),
- the selected cell during a write, which fights the driver through its access device,
- the driving nfets' own channel charge.

The current table of a part at one drive width and point depends only on its type, so the sizer builds it on
first use and keeps it, and it keeps the capacitance tables of every load the same way. The search tries the
slowest points first, so a width that misses is rejected after one integral, and at most points only the
tables of the final width's bin are built. A first sizing of the default spec takes about 2 s, most of it in
the write driver's stack, whose node is solved at every step.

## Bitline capacitance
C_BL is the extracted wiring of the longest bitline and the kit capacitance of every device on it at its own
bias. The wiring is `bl_max` of views/netlist/<spec>/lines.tcl (from `make lines`), 32.02 fF, where the mean
of the 16 bitlines is 29.49 fF and the longest BLB 31.62 fF. The odd columns' bitlines run down over the row
of even sense amplifiers (doc/periphery.md), so they are the longer ones. A lines.tcl without `bl_max` is an
error naming the file and the key.

The drains take their AD and PD from the netlist lines that the tool writes: the bit cell's access drain
(bitcell_devices) and the finger stacks of the precharge, equaliser and write driver (stack_devices, drain on
BL). The sense amplifier's input gates take their area from its sizes (2 x 3.11/0.50 um a side). The means
over each part's swing at its worst point, with the sizes of the next section:

| load | devices | precharge swing, sf, -40 C, 1.08 V (fF) | write swing, fs, 125 C, 1.08 V (fF) |
|---|---|---|---|
| wiring | extracted ag_tile with its column periphery, longest BL | 32.02 | 32.02 |
| access drains | 16 x nfet_01v8_lvt, AD 0.1197 um^2, PD 1.41 um | 3.88 | 5.31 |
| precharge | pfet_01v8_lvt 2 x 1.61/0.35 um, one shared drain | 1.04 | 1.16 |
| equaliser | pfet_01v8 0.42 um | 0.28 | 0.25 |
| write driver | upper nfet_01v8 1.71 um | 1.11 | 1.52 |
| sense amplifier | gates of nfet_01v8 2 x 3.11/0.50 um | 16.98 | 18.78 |
| C_BL | | 55.3 | 59.0 |

The sense amplifier's gates are taken with drain, source and body at 0, which gives them the most channel
charge. In the amplifier the tail is off and the source floats, so this is an upper bound.

## Kit data
Two sections of views/kit/sky130A_fits.tcl, written by `make kit` (lib/ashground/kit.tcl):

- `caps`: an AC deck a device and point (1 MHz, bias 0 to 1.2 V by 0.1 V) on the drains of three devices that
  are off and on the gate of a fourth. The kit counts the gate edge in PD (permod = 1), so a drain carries
  C = CJ_A AD + CJ_P (PD - W) + CJ_W W, where CJ_W holds the gate-edge junction and the gate overlap, and
  C_G is the gate's capacitance a um^2 with drain, source and body at 0. The devices are the access device at
  its own size and pfet_01v8_lvt 0.35, pfet_01v8 0.15 (the equaliser), nfet_01v8 0.15 and nfet_01v8 0.50 at
  2.00 um, at all 15 points.
- `drive`: output curves |I_D| / W over V_DS 0 to 1.2 V by 0.05 V at V_GS 0.48 to 1.2 V by 0.12 V (a grid that
  holds both supplies, 1.08 and 1.2 V), at all 15 points, for each sized type at both ends of every model bin
  between the least and the widest finger (0.42, 0.54, 0.55, 0.99, 1.00 and 2.00 um). Between the two widths
  of one bin the current a um is linear in 1 / W, as the bin's parameters are. Across a bin's edge it is not
  (nfet_01v8 carries 77.8 uA/um at W 0.99 um and 76.5 at 1.00 um at ss, 125 C), and a single reference width
  put the write equation about 10 % short.

The sized types are also fitted, as every device is, at 2.00 um and at 1.00 um (the ends of the bin of 2.00 um)
for the leakage model's write-driver term (doc/leakage.md). That term reads these fits at each of the 30
points and none of the drive data. The pfet_01v8 precharge at L 0.15 um, which no spec names any more, is kept
in the fixture with its fits and drive curves (`kept` of kit.tcl) for the comparison below and the kit tests.

The fixture holds 180 fits, 75 capacitance points and 270 drive points (859 kB). `make kit` took 863 s with 3
ngspice runs at once (29.2 min user, 1.2 min sys: 30.4 core-min). Its first line and every fit, capacitance
and drive row of the earlier fixture came out byte-identical, and the new rows are those of pfet_01v8_lvt at
L 0.35 um (fits at 1.00 and 2.00 um, capacitance at 2.00 um, drive at the six widths).

Checks of the kit data:

| check | result | test |
|---|---|---|
| CJ_A of nfet_01v8 at tt, 27 C, 0.6 V against the model card by hand (1.0351 fF/um^2) | 1.0351 fF/um^2 | tests/kit.test kit-6.2 |
| charge of an access drain over a ramp of 0 to 1.2 V, fixture against a transient in ngspice | 0.3446 / 0.3432 fC | kit-6.3 |
| charge of a sense amplifier finger's gate (3.11/0.50 um, fitted at 2.00 um) over the same ramp | 11.000 / 11.000 fC | kit-6.3 |
| nfet_01v8 1.35/0.15 um at ss, 125 C, V_GS 1.08 V, V_DS 1.08, 0.5, 0.1 V, drive decks against a dc sweep | 84.2, 71.6, 31.9 / 84.5, 71.8, 31.9 uA/um | kit-6.7 |
| pfet_01v8 1.01/0.15 um, the same | 38.7, 30.2, 9.90 / 38.7, 30.2, 9.90 uA/um | kit-6.7 |
| pfet_01v8_lvt 1.58/0.35 um, the same | 40.6, 30.7, 8.53 / 40.6, 30.7, 8.54 uA/um | kit-6.7 |
| nfet_01v8 1.81/0.15 um at sf, -40 C, the same | 140.7, 117.0, 60.6 / 140.8, 117.1, 60.6 uA/um | kit-6.9 |
| pfet_01v8 1.84/0.15 um at sf, -40 C, the same | 9.46, 4.34, 1.85 / 9.48, 4.35, 1.86 uA/um | kit-6.9 |
| pfet_01v8_lvt 1.58/0.35 um at sf, -40 C, the same | 28.5, 22.6, 8.22 / 28.4, 22.5, 8.23 uA/um | kit-6.9 |

## Figures
Both specs give the same sizes, because their bitlines are the same (longest BL 32.02 fF on both):

| part | size | W that meets 1.0 ns exactly | worst point | equation there | 0.01 um narrower | at ss, 125 C, 1.08 V |
|---|---|---|---|---|---|---|
| precharge | pfet_01v8_lvt 2 x 1.61/0.35 um | 3.204 um | sf, -40 C, 1.08 V | 0.995 ns | 1.001 ns | 0.843 ns |
| write driver | nfet_01v8 1 x 1.71/0.15 um | 1.708 um | fs, 125 C, 1.08 V | 0.999 ns | 1.006 ns | 0.962 ns |

The worst points are the same on both specs, and the times agree to 0.1 ps (both write drivers read 0.9987 ns
and both precharges 0.9948 ns). The next slowest points are ss, -40 C (0.912 ns) and sf, 27 C (0.910 ns) for
the precharge, and fs, -40 C (0.975 ns) and fs, 27 C (0.974 ns) for the write driver, all at 1.08 V. At 1.2 V neither part takes more than 0.77 ns.

The second simulation is a transient of both bitlines of one column in ngspice with the sized parts and every
load of the table above (tests/size.test sizer-7.1 and sizer-7.2, which allow 10 %, and in which twice the
equation fails):

| point (1.08 V) | precharge, equation / ngspice | write driver, equation / ngspice |
|---|---|---|
| sf, -40 C (the precharge's worst) | 0.995 / 1.009 ns | |
| fs, 125 C (the write driver's worst) | | 0.999 / 1.013 ns |
| ss, 125 C | 0.843 / 0.872 ns | 0.962 / 0.947 ns |

The transient starts from an operating point with the bitlines held at their initial voltages. It must not use
uic: with uic the devices' charge starts out of step with their nodes, and a written bitline carrying the
drains of 9 x 1.84 um of precharge rose from 1.08 to 1.33 V in its first 30 ps, so the write read 1.244 ns
instead of 0.968 ns (fs, 125 C).

## Choice of the precharge
Sized at ss, 125 C, 1.08 V alone, a pfet_01v8 precharge at L 0.15 um took 2 x 1.27 um and read 5.61 ns at sf,
-40 C, 1.08 V (5.53 ns in ngspice). The cold standard-threshold pfet is barely on at 1.08 V: its fit's V_TH0
is 1.03 V at sf, -40 C, and it carries 9.5 uA/um at V_SD 1.08 V against 38.4 uA/um at ss, 125 C. Sized at the
worst of the 30 points it needs 9 x 1.84 um (16.497 um), more than the 8 fingers of 2.00 um that the precharge
cell (lib/ashground/layout/ag_column.tcl) draws.

The lvt pfet at L 0.35 um has V_TH0 0.63 V at sf, -40 C and carries 28.5 uA/um there, so its current varies
far less over the corners, and it needs 3.22 um in all. The precharge is on (PRE_B low) in standby, so it adds
no standby leakage. Its off current matters only while a read or a write holds PRE_B high, and from the kit
fits it is about 0.75 uA/um at ff, 125 C and V_SD 1.2 V (2.4 uA for 3.22 um), against 0.06 uA/um for
pfet_01v8 at L 0.15 um.

## Tests
| what | test |
|---|---|
| both parts by their equations, printed with their sizes, worst points and times | tests/size.test sizer-6.1 |
| each part meets its time at its worst point, and a finger 0.01 um narrower misses it there | sizer-6.2 |
| a worst time met by one finger of 2.00 um takes it, 0.1 % less takes two | sizer-6.3 |
| one finger for a slow part, three or more for a fast one, the least finger for a very slow one | sizer-6.4 |
| the integral against the closed form on a made-up swing (0.5 %) | sizer-6.5 |
| a missing or garbled lines.tcl or one without bl_max, a fixture without caps, drive or a point, each named in the error | sizer-6.6 |
| the worst point over made-up swings of unequal times, the slowest first, last or in the middle | sizer-6.7 |
| the write driver's stack current and its tables against a bisection of the kit's currents (1 ppm) | sizer-6.8 |
| both equations against a transient of the column in ngspice at ss, 125 C (10 %, a factor of 2 fails) | sizer-7.1 |
| each part at its worst point against the same transient (10 %, a factor of 2 fails) | sizer-7.2 |
| capacitance and drive decks, their parsers and the fixture sections (above), every drive width at 15 points, the kept pfet_01v8 rows | tests/kit.test kit-6.1 to 6.10 |
| the precharge takes pfet_01v8 or pfet_01v8_lvt, and another type (or an lvt equaliser) fails naming the key | tests/spec.test spec-2.43, 2.47, 2.48 |
