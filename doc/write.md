# Write and write trip

Row write_through_ports comes from benches/<spec>/write.sp on the extracted ag_tile, judged at 30 points
(tt ss ff sf fs x -40, 27, 125 C x 1.2, 1.08 V). The stretch row write_trip_margin comes from
benches/<spec>/trip.sp on the extracted ag_bitcell at the same points.

## write.sp
Row 0 is written through DIN<c> and WEN with a wordline pulse on WL0, first to the opposite of the stored
checkerboard and then back, with a precharge after each write, in one transient.

| step (ns from a cycle's start) | PRE_B | WEN | WL0 | DIN<c> |
|---|---|---|---|---|
| 0 | high (precharge off) | high | low | the value to write |
| time_ns of the write driver (1.0) | | | high | |
| + 1.5 | | | low | |
| + 0.25 | low (precharge on) | low | | the next value |
| + 2 x time_ns of the precharge | next cycle | | | |

- FS0 is high, so pair 0 is grounded. FS1..FS7 stay low, as in operation, where only the accessed pair's
  footswitch is on: the other pairs hold their data on raised grounds (started at 0.40 V, the top of
  standby_vxgnd) while the written columns' bitlines swing under them.
- Data by `.ic` on the high node of row 0's cells and of each pair's probed cell. ngspice clears the row of
  every `.ic` node against all the circuit's nodes at each iteration of the operating point: the whole
  checkerboard took 6 s of operating point on a flat copy of the tile's schematic, against 0.6 s for these
  30 nodes. The other cells start where the operating point leaves them.
- WEN leads WL0 by the write driver's time_ns, so that t_write is the cell's own: WL0 at 50 % rising to the
  crossing of q_p0 and qb_p0 (row 0, column 15, the far cell from the write drivers), the worse of the
  two writes. t_restore is PRE_B at 50 % falling to the written bitline of column 15 within 50 mV of VDDA,
  the worse of the two precharges.
- benches/write_post.tcl counts `write_errors`: every cell of row 0 that fails the half-swing rule of
  standby_post.tcl (its nodes at least (VDD - VXGND0) / 2 apart, the high one on the side written) 0.1 ns
  before the next cycle, once for each write, and every probed cell of pairs 1 to 7 that lost its data at
  either read-out. A failed measure withholds t_write_ns or t_restore_ns with the reason, and write_errors
  is printed all the same.
- KLU, trapezoidal integration and a 200 ps max step. Edges take 200 ps and the precharge, WEN and DIN
  change together, because each corner of a source is a breakpoint after which ngspice restarts with a
  tenth of the gap to the next: the first deck, with 50 ps edges and six events a cycle, took 578
  iterations where this one takes about 420.

## trip.sp
One cell with WL, BLB and VDD at VDD and its ground at 0 holds Q = 1 (`.nodeset` of the first point). BL =
u x VDD is swept from u = 1 down to 0 in steps of 0.0005. The sweep stays on the Q = 1 branch until it
ends, and `trip_margin` is V(BL) in mV where Q falls through QB: the larger, the easier the write.

## Figures
On the extracted tile with the column periphery sized at the worst of 30 points (precharge pfet_01v8_lvt 2 x
1.58/0.35 um, write driver 1.69/0.15 um) and WL0 1.5 ns wide, signoff run of 2026-12-25 09:00: write_errors 0 at
all 30 points.

| figure | least | greatest | withheld |
|---|---|---|---|
| t_write_ns | 0.247 (sf -40 C 1.2 V) | 0.964 (fs 125 C 1.08 V) | none |
| t_restore_ns | 0.347 (ff -40 C 1.2 V) | 0.737 (sf -40 C 1.08 V) | none |

Earlier runs, for the record:
- With pfet_01v8 precharges of 2 x 1.27 um (sized at ss, 125 C alone) and a 1.0 ns WL0, 7 cells of row 0 missed
  at fs, 125 C, 1.08 V, and t_restore_ns was withheld at sf and ss, -40 C, 1.08 V (the bitline was not within
  50 mV of VDDA in its 2 ns window), up to 1.425 ns elsewhere.
- The write driver pulls one bitline low and leaves the other floating, and the cell's own read current
  discharges the floating one while WL0 is open. With the 1.57 um driver of the sizer's first pass no cell of
  row 0 took the first write at fs, 125 C, 1.08 V: the far column's BL fell from 1.08 V to 0.59 V, and WL0
  closed with Q at 0.42 V and QB at 0.44 V.
- A cross-coupled pfet keeper in the precharge cell (keepers of 0.42, 0.84, 1.26 and 1.66 um at L 0.15 um,
  branch `keeper`, not merged) held the undriven bitline at 0.93 V instead of 0.58 V, but 9 cells still
  missed there, and so did an ideal source holding the bitline at VDDA: Q and QB were within 15 mV of each
  other when WL0 closed, whatever held the bitline. A WL0 0.25 ns longer wrote every cell, with or without the
  keeper, so the bench's WL0 is 1.5 ns and the keeper was left out.

A launch alone on the extracted tile took 9.35 s wall (8.7 s user) at ss, 125 C, 1.08 V with the 1.57 um
driver: 4.1 s reading the netlist, 0.7 s operating point and 4.5 s transient (130 time points, 421
iterations); 10.4 s wall (9.7 s user) with the 1.63 um driver. That is over the 8 s a
launch of the bench's share (4 core-min for 30 points). With trtol 14 the transient took 371 iterations.

With the standby's gmin of 1e-18 S the operating point failed at tt, ss and fs, -40 C, and ngspice's
transient fallback left the far cell and the probed cells of pairs 1, 3, 5 and 7 holding the wrong values
(4 to 19 errors); at 1e-12 S every point converges.

| trip margin | run | result |
|---|---|---|
| 30 points | `signoff sim signoff/ashground.toml trip -j 3` | 139.1 mV (fs -40 C 1.08 V) to 491.2 mV (sf 125 C 1.2 V); 357.4 mV at tt 27 C 1.2 V; 0.2 s a launch |
| against a 10 us ramp of BL from Q = 1, tt 27 C 1.2 V | tests/trip.test | 357.39 mV by the sweep, 356.01 mV by the ramp; bound 2 % (a 1 us ramp lagged by 7 mV) |
