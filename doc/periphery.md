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
  selected row is written.
- The sense amplifier resolves when SAE rises and leaves both outputs high while SAE is low. The output latch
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
