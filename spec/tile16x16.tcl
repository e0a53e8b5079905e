# The pull-down is 3.36/0.50 um, not 0.84/0.15 um, for hold_snm >= 120 mV at fs, 1.08 V with the cell
# ground at 0.40 V (sweep of pull-down sizes in doc/standby.md; 0.84/0.15 um gave 48 mV there).
# Widths and lengths in um; w is the width of one finger, nf the number of fingers. For the footswitch and
# the clamp, nf is the most fingers: the sizer picks their count from the leakage model and the standby
# targets (lib/ashground/size.tcl). The footswitch's four fingers bound it for the read current of a row.
# The clamp is pfet_01v8_lvt fingers of 0.70/0.45 um with their nwell on VDD, not 2.00/0.35 um on VXGND,
# from schematic sweeps for VXGND inside 0.20 to 0.40 V at all 30 points (doc/standby.md).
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
    clamp      {type pfet_01v8_lvt w 0.70 l 0.45 nf 29}
