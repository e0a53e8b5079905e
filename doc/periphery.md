# Column periphery

Each of the 16 columns of ag_tile has a precharge and equaliser, a write driver, a latch sense amplifier and
an output latch. The precharge and the write driver sit over the array, the sense amplifiers and latches under
it. Every cell is drawn by lib/ashground/layout/ag_column.tcl (ag_sense_amp.tcl for the amplifier) from the same
instance list that netlist.tcl writes as its subcircuit, and each is clean in DRC (Magic and KLayout) and LVS
on its own and in the tile.

| cell | supply | ports | devices |
|---|---|---|---|
| ag_precharge | VDDA | BL BLB PRE_B VDDA | pfets BL and BLB to VDDA (size `precharge`), equaliser BL to BLB; gates on PRE_B |
| ag_write_driver | VDDP | BL BLB WEN DIN VDDP VSS | BL - WEN - DINB - VSS and BLB - WEN - DIN - VSS (size `write_driver`), DIN inverter |
| ag_sense_amp | VDDP | INP INN SAE OUTP OUTN VDD VSS | doc/sense_amp.md |
| ag_output_latch | VDDP | OUTP OUTN DOUT VDDP VSS | NAND2 SR latch (DB = NAND(OUTP, D), D = NAND(OUTN, DB)), DOUT = NOT DB |

## Operation
- PRE_B low precharges both bitlines to VDDA and shorts them. It is held low in standby, so the bitlines sit at
  VDDA and the write drivers' off current is the only bitline leakage that the array's supply sees.
- A write raises PRE_B, sets DIN<c> on every column and raises WEN. DIN = 0 pulls BL to VSS through two nfets
  in series, DIN = 1 pulls BLB, so the cell stores Q = DIN. WEN is common to the word, so every column of the
  selected row is written. WEN must rise at least the write driver's time_ns (1.0 ns) before the wordline,
  which stays high at least 1.5 ns. A wordline raised together with WEN fails writes of 0 over 1 at ss and fs,
  1.08 V.
- The sense amplifier resolves while SAE is high, and SAE low precharges its outputs back to VDD. SAE must stay
  high until the amplifier has resolved and low until its outputs are back at VDD, or DOUT keeps the previous
  value. Both times are longest at cold points at 1.08 V and are not yet characterised. The output latch
  takes OUTN low as a stored 1 and OUTP low as a 0, and holds DOUT while both outputs are high, which is from
  one SAE to the next.

## Supplies
VDDA feeds the cells, the clamps' nwells and the precharge. VDDP feeds the write drivers, sense amplifiers and
latches (DR-17). The standby figures are taken from I(VDDA), and I(VDDP) is printed beside them. The periphery's
own leakage is the same with the ground raised or tied low, so on VDDA it would only dilute the ratio.

## Floor plan
- Over the array: the precharge row abuts the top row's VSS rail, and the write drivers abut the precharge.
  The bitlines run straight through both on metal2. DIN<c> is a metal2 pin at the top edge over each column.
- Under the array, top down: gap 1, the amplifiers of the even columns (row A), gap 2, those of the odd
  columns (row B, one pitch to the right), gap 3, the output latches (one a column). An amplifier is two
  pitches wide, inputs at the top and outputs at the bottom.
  - In gap 1 an even column's bitlines jog on metal2 to its amplifier's inputs (BLB above BL, so that they
    never cross). An odd column's go up to metal3, BL moved 0.91 um right to clear the even amplifier's output
    stacks in gap 2, and run down over row A.
  - In gap 2 the odd column's bitlines come down to metal2 and jog to row B's inputs. Row A's outputs go up to
    metal4 and run down over row B.
  - In gap 3 every column's outputs come to metal2 and jog to its latch. A ptap strip over the latches ties
    the substrate strip that row B's and the latches' nwells close. Without it Magic found 43 latch nfets
    more than 15 um from a tap (LU.2), and KLayout found none.
- VDDA and VSS run on metal2 straps left of the array (the array's straps, extended). VDDP runs on a metal2
  strap right of row B, from the latches up to the write drivers. SAE is row A's metal1 strap, joined to row
  B's left of the array, and its pin is at the left edge with PRE_B and WEN.
- The tile's inner nets bl<c>, blb<c>, outp<c> and outn<c> are labelled in its top cell.

## Sizes
The tool sizes the precharge and the write driver for the spec's time_ns (1.0 ns) at the worst of the 30
points, and prints each with its equation:

    t = integral of C_BL(V) dV / I(V)

- precharge: V_BL from 0 to VDDA - 50 mV, the pfet at V_SG = VDDA;
- write driver: V_BL from VDDA to 0.1 VDDA, both nfets at V_GS = VDDP, the node between them solved so that
  both carry the same current.

I(V) comes from the kit's output curves and C_BL from the longest extracted bitline plus the kit capacitance
of every device on it (doc/periphery_sizing.md has the terms and the second simulations). The logic devices
and the equaliser are the spec's.

| part | size | worst point | time there (equation, ngspice of one column) |
|---|---|---|---|
| precharge | pfet_01v8_lvt 2 x 1.61/0.35 um a side | sf, -40 C, 1.08 V | 0.995 ns, 1.009 ns |
| write driver | nfet_01v8 1 x 1.71/0.15 um, two in series | fs, 125 C, 1.08 V | 0.999 ns, 1.013 ns |
| DIN inverter, latch gates | nfet_01v8 0.84/0.15 um, pfet_01v8 1.68/0.15 um | | |

- The precharge is lvt because pfet_01v8 at L 0.15 um is barely on at sf, -40 C, 1.08 V. Sized there it would
  need 9 x 1.84 um, more than the cell holds, and sized at ss, 125 C it took 5.6 ns at sf, -40 C. The lvt
  device is on in standby, so it adds no standby leakage. Its off current (about 2.4 uA at ff, 125 C, V_SD
  1.2 V) feeds a bitline only while a read or write holds PRE_B high.
- The latch's gates were 0.42/0.84 um at first, and a set took 2.23 ns at ss, -40 C, 1.08 V on the extracted
  cell. At 0.84/1.68 um it takes 1.60 ns.

## Benches and figures
signoff run of 2026-12-25 09:00 on the extracted tile (default spec, 30 points):

| row or figure | bench | result |
|---|---|---|
| write_through_ports (project, gating) | benches/<spec>/write.sp, doc/write.md | 0 errors at 30 points |
| t_write_ns, the far cell | write | 0.247 (sf -40 C 1.2 V) to 0.964 ns (fs 125 C 1.08 V) |
| t_restore_ns, within 50 mV of VDDA | write | 0.347 (ff -40 C 1.2 V) to 0.737 ns (sf -40 C 1.08 V) |
| output_latch_holds (project, gating) | benches/<spec>/latch.sp | 0 errors at 30 points |
| t_set_ps of the latch, 10 fF on DOUT | latch | 331 (ff 125 C 1.2 V) to 1643 ps (sf -40 C 1.08 V) |
| write_trip_margin (stretch) | benches/<spec>/trip.sp | 139 (fs -40 C 1.08 V) to 491 mV (sf 125 C 1.2 V); study 257 to 615 mV |
| I(VDDP) in standby, raised | standby | 0.225 pA (sf -40 C 1.08 V) to 3.63 uA (ff 125 C 1.2 V) |

- The write bench first used a 1.0 ns wordline. At fs, 125 C, 1.08 V the cell's own write took 0.94 ns there,
  and WL0 closed with Q and QB 15 mV apart, so 7 cells of row 0 fell back. A cross-coupled pfet keeper in the
  precharge cell (each bitline held at VDDA by a pfet gated by the other) kept the undriven bitline at
  0.93 V instead of 0.58 V, but the write still missed (9 cells, with keepers of 0.42 to 1.66 um, and with an
  ideal source holding the bitline). The cell is slower than the pulse there, whatever holds the bitline, so
  we left the keeper out and widened WL0 to 1.5 ns.
- The latch is judged at the end of each 2 ns hold after a 1 ns strobe. Its t_set is printed for the read
  timing of a later issue.

## Crossings
signoff's res and cap corners include the kit's passive parameter sets and leave the extracted wiring at its
nominal values, and the tile holds no kit resistor or capacitor. The latch bench at ss with low R and C and ff
with high R and C (signoff/crossings.toml, 12 points) gave the same figures as at ss and ff, to the digit. The
crossings of transistors against wiring are therefore not covered, and signoff/pending says so.

## Open points
- The odd columns' bitlines run on metal3 over row A's amplifiers, and row A's outputs on metal4 over row B.
  The coupling of a neighbour's bitline into an amplifier is not in the sense amplifier's own bench, which
  runs on the cell alone. The read bench of issue 20 will see it.
- The standby deck's operating point fails at tt, -40 C and falls to a wrong state at ss, -40 C since the
  periphery is in the tile (doc/standby.md, signoff/pending).
