* ------------------------------------------------------------------------------
* orma_predriver.spice : split-gate input and coupled gate drivers
* ------------------------------------------------------------------------------

.subckt orma_predriver vddd rfin gh gl vss

* ==============================================================================
* Input stage
* ==============================================================================

* coupling
xcn    rfin gn              cap_cmim      w=20u    l=20u                ; 600 fF, 93% of the carrier at gn at tt
xcp    rfin gp              cap_cmim      w=20u    l=20u                ; 600 fF, 87% of the carrier at gp at tt

* replicas
xrrn   vddd bn   vss        rppd          w=0.5u   l=50u                ; 26 kohm, 16 uA at ss_cold
xmnr   bn   bn   vss  vss   sg13_lv_nmos  w=1u     l=0.13u              ; 16 uA/um at ss_cold, vgs near 0.65 V (gmid table)
xrrp   bp   vss  vss        rppd          w=0.5u   l=50u                ; 26 kohm, as xrrn
xmpr   bp   bp   vddd vddd  sg13_lv_pmos  w=2u     l=0.13u              ; twice xmnr, PMOS carries half per um (gmid table, 0.6 V)

* gate bias
xrbn   bn   gn   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 13 MHz corner with xcn
xrbp   bp   gp   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 13 MHz corner with xcp

* split-gate inverter, shared by both paths
xmn    sx   gn   vss  vss   sg13_lv_nmos  w=16.5u  l=0.13u ng=4         ; sx swings 83% of VDDD at ss_hot and 0.2 V
xmp    sx   gp   vddd vddd  sg13_lv_pmos  w=41u    l=0.13u ng=9         ; 2.5:1, equal pull at the crossing

* ==============================================================================
* Gate drivers
* ==============================================================================
* Every driver is an inverter whose NMOS and PMOS gates are coupled from the
* stage before and biased apart, as in the input stage. Each stage then
* switches at the mean of its input, so the duty cycle holds at 0.2 V, and the
* delay barely moves with VDDD. Each coupling capacitor is about 5 um2 per um
* of the gate it drives.

* high side
xchn   sx   ghn             cap_cmim      w=8.5u   l=8.5u               ; 108 fF, 5 um2 per um of xnh
xchp   sx   ghp             cap_cmim      w=11.8u  l=11.8u              ; 209 fF, 5 um2 per um of xph
xrht   vddd ghn  vss        rppd          w=0.5u   l=112u               ; with xrhb, ghn at 0.535 VDDD (see below)
xrhb   ghn  vss  vss        rppd          w=0.5u   l=130u               ; 31 kohm seen from ghn, 3.4 ns with xchn, 9 uA at tt
xrhp   bp   ghp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 3 ns with xchp
xnh    gh   ghn  vss  vss   sg13_lv_nmos  w=14.7u  l=0.13u ng=3         ; GH falls in 50 to 60 ps into MH (220 um)
xph    gh   ghp  vddd vddd  sg13_lv_pmos  w=28u    l=0.13u ng=6         ; GH within 65 mV of VDDD at ss_hot and 0.2 V

* ghn is biased from VDDD rather than from the NMOS replica. A fixed fraction
* of VDDD gives less overdrive at ss and more at ff, so the GH fall (an NMOS
* edge) slows with the corner like the GL rise (a PMOS edge). With the NMOS
* replica there, the GH-fall non-overlap spread over 30 ps across corners.

* low side, inverse
xcln   sx   lbn             cap_cmim      w=7u     l=7u                 ; 74 fF, smallest plate used here
xclp   sx   lbp             cap_cmim      w=11.1u  l=11.1u              ; 185 fF, 5 um2 per um of xpl1
xrln   bn   lbn  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.2 ns with xcln
xrlp   bp   lbp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 3 ns with xclp
xnl1   glb  lbn  vss  vss   sg13_lv_nmos  w=6.9u   l=0.13u ng=2         ; slow fall of glb sets the GH-fall non-overlap
xpl1   glb  lbp  vddd vddd  sg13_lv_pmos  w=25u    l=0.13u ng=5         ; fast rise of glb, so GL falls 5 ps or more before GH rises

* low side, driver
xc2n   glb  gln             cap_cmim      w=9u     l=9u                 ; 122 fF, 5 um2 per um of xnl2
xc2p   glb  glp             cap_cmim      w=9u     l=9u                 ; 122 fF, 5 um2 per um of xpl2
xr2n   bn   gln  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.9 ns with xc2n
xr2p   bp   glp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.9 ns with xc2p
xnl2   gl   gln  vss  vss   sg13_lv_nmos  w=15.5u  l=0.13u ng=4         ; 1:1 against the 1:2 of the bias, so GL is the narrower pulse
xpl2   gl   glp  vddd vddd  sg13_lv_pmos  w=16.2u  l=0.13u ng=4         ; GL rises within 12 ps of the GH fall into ML (40 um)

* ==============================================================================
* Local decoupling and bias filters (provisional size)
* ==============================================================================

xcdec  vddd vss             cap_cmim      w=70.7u  l=70.7u  m=2         ; provisional size, 15 pF beside the GH and GL drivers
xcbn   bn   vss             cap_cmim      w=25.8u  l=25.8u              ; provisional size, 1 pF on the NMOS bias
xcbp   bp   vddd            cap_cmim      w=25.8u  l=25.8u              ; provisional size, 1 pF on the PMOS bias

.ends orma_predriver
