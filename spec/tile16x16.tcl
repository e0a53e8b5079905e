# Default spec table of ag_tile (16 rows x 16 columns); read by bin/ashground-sizer via lib/ashground/spec.tcl.
# Sizes are starting values (issue 2): the leakage and stability equations replace them in later issues.
# Widths and lengths in um; w is the width of one finger, nf the number of fingers.
dict create \
    name       tile16x16 \
    kit        sky130A \
    model      {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice} \
    rows       16 \
    cols       16 \
    vdd        1.2 \
    access     {type nfet_01v8_lvt w 0.42 l 0.15 nf 1} \
    pulldown   {type nfet_01v8_lvt w 0.84 l 0.15 nf 1} \
    pullup     {type pfet_01v8_lvt w 0.42 l 0.35 nf 1} \
    footswitch {type nfet_01v8     w 2.00 l 0.15 nf 4} \
    clamp      {type pfet_01v8_lvt w 2.00 l 0.35 nf 2}
