# The pull-down is 3.36/0.50 um, not 0.84/0.15 um, for hold_snm >= 120 mV at fs, 1.08 V with the cell
# ground at 0.40 V (sweep of pull-down sizes in doc/standby.md; 0.84/0.15 um gave 48 mV there).
# Widths and lengths in um; w is the width of one finger, nf the number of fingers. For the footswitch and
# the clamp, nf is the most fingers: the sizer picks their count from the leakage model and the standby
# targets (lib/ashground/size.tcl). The footswitch's four fingers bound it for the read current of a row.
# The clamp is pfet_01v8_lvt fingers of 0.70/0.45 um with their nwell on VDD, not 2.00/0.35 um on VXGND,
# from schematic sweeps for VXGND inside 0.20 to 0.40 V at all 30 points (doc/standby.md).
# Sense amplifier: offset is the sizer's target for |mean| + 3 sigma (mV, half the specification's 36 mV), and
# latch_gain the input-referred weight of the latch nfets' threshold mismatch (1.82 mV a mV in a sensitivity
# run of the saoffset deck on the first sizes, doc/sense_amp.md). The input pair and the latch nfets are sized
# by the tool; the latch pfets are lvt because pfet_01v8 latches took 1.65 us to resolve 20 uV at ss -40 C 1.08 V.
# The precharge is pfet_01v8_lvt at L 0.35 um because pfet_01v8 at L 0.15 um is barely on at sf, -40 C, 1.08 V
# (V_TH0 1.03 V) and needed 9 x 1.84 um there, more than the column cell's 8 fingers (doc/periphery_sizing.md).
dict create \
    name       tile16x16 \
    kit        sky130A \
    model      {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    rows       16 \
    cols       16 \
    vdd        1.2 \
    standby    {ratio 4.0 vxgnd {0.20 0.40}} \
    access     {type nfet_01v8_lvt w 0.42 l 0.15 nf 1} \
    pulldown   {type nfet_01v8_lvt w 3.36 l 0.50 nf 1} \
    pullup     {type pfet_01v8_lvt w 0.42 l 0.35 nf 1} \
    footswitch {type nfet_01v8     w 2.00 l 0.15 nf 4} \
    clamp      {type pfet_01v8_lvt w 0.70 l 0.45 nf 29} \
    sense_amp  {offset 18 latch_gain 2.0 input {type nfet_01v8 l 0.50 nf 2} latchn {type nfet_01v8 l 0.39 nf 2}
                latchp {type pfet_01v8_lvt w 1.00 l 0.35 nf 2} tail {type nfet_01v8 w 2.00 l 0.30 nf 2}
                precharge {type pfet_01v8 w 0.42 l 0.15 nf 1}} \
    periphery  {precharge {type pfet_01v8_lvt l 0.35 time_ns 1.0} equaliser {type pfet_01v8 w 0.42 l 0.15 nf 1}
                write_driver {type nfet_01v8 l 0.15 time_ns 1.0} logic_n {type nfet_01v8 w 0.84 l 0.15 nf 1}
                logic_p {type pfet_01v8 w 1.68 l 0.15 nf 1}}
