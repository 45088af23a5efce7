* ------------------------------------------------------------------------------
* leakage_leaf.spice : leaf cell for the leakage table test
* ------------------------------------------------------------------------------

.subckt leaf vdd en out vss
xp      out en vdd vdd  sg13_lv_pmos  w=4u l=0.13u ng=2
xcap    out vss         cap_cmim      w=5u l=5u
.ends leaf
