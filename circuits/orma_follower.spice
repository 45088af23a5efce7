* ------------------------------------------------------------------------------
* orma_follower.spice : rail source follower, replica and rail capacitor
* ------------------------------------------------------------------------------

.subckt orma_follower vdd fg g tap rail vss

* follower and replica
* MR runs at MF's current density, so its Vgs cancels MF's and the rail sits
* near the tap. Both use 5 um fingers and the same length to keep that match.
* MF's Cgs couples a rail step into FG, so MF is kept at 1 um, short enough
* that CF holds FG while the rail takes a load step.
xmf   vdd fg rail vss  sg13_lv_nmos  w=100u l=1u   ng=20   ; 4.7 uA/um at 0.47 mA, gm/ID 11 and gm/gds 33 (gmid table, L 1 um)
xmr   g   g  tap  vss  sg13_lv_nmos  w=10u  l=1u   ng=2    ; MF/10 at IR, 10 um2 gate, 1/gm low enough to damp the rail's load step

* rail capacitor and bleeder
xcr   rail vss      cap_cmim  w=73u   l=73u   m=5         ; 40 pF, 28 ns fall into the 700 ohm switch load; 73 um plates, MIM.g allows 5625 um2 each
xrbl  rail vss vss  rppd      w=1u l=121u                 ; 31 kohm, 10 uA at the high rail with the carrier off
.ends orma_follower
