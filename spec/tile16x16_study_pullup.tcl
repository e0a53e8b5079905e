# Study variant, not the specified parts: pull-ups of pfet_01v8 (standard threshold) instead of
# pfet_01v8_lvt, and a diode-connected nfet_01v8 clamp 0.42/8.00 um instead of the pfet_01v8_lvt one, for
# standby_leakage_ratio of 4 x with the raised ground (doc/leakage.md, pull-up study). Every other part is
# the default spec's (spec/tile16x16.tcl), and nf of the footswitch and clamp is again the most fingers.
# The precharge is the default spec's pfet_01v8_lvt at L 0.35 um, because a pfet_01v8 precharge would need more
# fingers than the column cell draws at sf, -40 C, 1.08 V (doc/periphery_sizing.md).
dict create \
    name       tile16x16_study_pullup \
    kit        sky130A \
    model      {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    rows       16 \
    cols       16 \
    vdd        1.2 \
    standby    {ratio 4.0 vxgnd {0.20 0.40}} \
    access     {type nfet_01v8_lvt w 0.42 l 0.15 nf 1} \
    pulldown   {type nfet_01v8_lvt w 3.36 l 0.50 nf 1} \
    pullup     {type pfet_01v8     w 0.42 l 0.35 nf 1} \
    footswitch {type nfet_01v8     w 2.00 l 0.15 nf 4} \
    clamp      {type nfet_01v8     w 0.42 l 8.00 nf 4} \
    sense_amp  {offset 18 latch_gain 2.0 input {type nfet_01v8 l 0.50 nf 2} latchn {type nfet_01v8 l 0.39 nf 2}
                latchp {type pfet_01v8_lvt w 1.00 l 0.35 nf 2} tail {type nfet_01v8 w 2.00 l 0.30 nf 2}
                precharge {type pfet_01v8 w 0.42 l 0.15 nf 1}} \
    periphery  {precharge {type pfet_01v8_lvt l 0.35 time_ns 1.0} equaliser {type pfet_01v8 w 0.42 l 0.15 nf 1}
                write_driver {type nfet_01v8 l 0.15 time_ns 1.0} logic_n {type nfet_01v8 w 0.84 l 0.15 nf 1}
                logic_p {type pfet_01v8 w 1.68 l 0.15 nf 1}}
