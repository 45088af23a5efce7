* ------------------------------------------------------------------------------
* leakage_top.spice : two-level netlist for the leakage table test
* ------------------------------------------------------------------------------

.include leakage_leaf.spice

.subckt top vdd en vss
xleaf   vdd en out vss  leaf
xinv    out en vss vss  sg13_lv_nmos  w=2u l=0.13u  ; comment with w=9u
xres    out vss vss     rppd          w=1u l=10u
.ends top
