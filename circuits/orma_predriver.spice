* ------------------------------------------------------------------------------
* orma_predriver.spice : split-gate input and coupled gate drivers
* ------------------------------------------------------------------------------

.subckt orma_predriver vddd rfin gh gl vss

* ==============================================================================
* Local decoupling
* ==============================================================================
* The drivers draw about 0.6 pC a carrier period at tt, about half of it in the
* GH rise. xcdec gives that edge its charge beside the drivers with a step of
* about 20 mV, so the carrier's current stays off the wiring to the VDDD filter.
xcdec  vddd vss             cap_cmim      w=70u    l=70u   m=2          ; 14.7 pF, 4 ohm at 2.44 GHz

* ==============================================================================
* Input stage
* ==============================================================================

* coupling
xcn    gn   rfin            cap_cmim      w=20u    l=20u                ; 600 fF, 93% of the carrier at gn at tt
xcp    rfin gp              cap_cmim      w=20u    l=20u                ; 600 fF, 87% of the carrier at gp at tt

* replicas
xrrn   vddd bn   vss        rppd          w=0.5u   l=100u               ; 52 kohm, 8 uA at ss_cold
xmnr   bn   bn   vss  vss   sg13_lv_nmos  w=0.5u   l=0.13u              ; 16 uA/um at ss_cold, vgs near 0.65 V (gmid table)
xrrp   bp   vss  vss        rppd          w=0.5u   l=100u               ; 52 kohm, as xrrn
xmpr   bp   bp   vddd vddd  sg13_lv_pmos  w=1u     l=0.13u              ; twice xmnr, PMOS carries half per um (gmid table, 0.6 V)

* The replicas run at half the first cut's current and width, so bn and bp
* keep their levels for 50 uW less. Without xcbn and xcbp, bn and bp carried
* 80 to 100 mV of carrier from the coupled gates, which fed back through every
* bias resistor.
xcbn   bn   vss             cap_cmim      w=26u    l=26u                ; 1.0 pF, carrier on bn 2.0 to 4.2 mV (predriver bench)
xcbp   bp   vddd            cap_cmim      w=26u    l=26u                ; 1.0 pF, carrier on bp under 6 mV

* gate bias
xrbn   bn   gn   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 13 MHz corner with xcn
xrbp   bp   gp   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 13 MHz corner with xcp

* split-gate inverter, shared by both paths
xmn    sx   gn   vss  vss   sg13_lv_nmos  w=16.5u  l=0.13u ng=4         ; first cut's size; at 0.7 the spur read -36.5 dBc at ss_hot, 0.2 V carrier (note 5.7)
xmp    sx   gp   vddd vddd  sg13_lv_pmos  w=41u    l=0.13u ng=9         ; 2.5:1, equal pull at the crossing

* ==============================================================================
* Gate drivers
* ==============================================================================
* Every driver is an inverter whose NMOS and PMOS gates are coupled from the
* stage before and biased apart, as in the input stage. Each stage then
* switches at the mean of its input, so the duty cycle holds at 0.2 V, and the
* delay barely moves with VDDD. Each coupling capacitor is about 5 um2 per um
* of the gate it drives. The stages that drive no switch gate were cut first
* for supply power.

* high side
xchn   sx   ghn             cap_cmim      w=10.4u  l=10.4u              ; 162 fF, against the 21 fF of drawn wiring on ghn
xchp   sx   ghp             cap_cmim      w=12.9u  l=12.9u              ; 250 fF, against the 19 fF of drawn wiring on ghp
xrht   vddd ghn  vss        rppd          w=0.5u   l=106u               ; with xrhb, ghn at 0.56 VDDD (see below)
xrhb   ghn  vss  vss        rppd          w=0.5u   l=136u               ; 31 kohm seen from ghn, 5 ns with xchn, 9 uA at tt
xrhp   bp   ghp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 3 ns with xchp
xnh    gh   ghn  vss  vss   sg13_lv_nmos  w=14.7u  l=0.13u ng=3         ; drives MH (220 um); at 0.7 GH fell late and the slope rose to 53-59 ps/V (note 2.12)
xph    gh   ghp  vddd vddd  sg13_lv_pmos  w=28u    l=0.13u ng=6         ; kept, since GH's top sets MH's drive at ss_hot and 0.2 V

* ghn is biased from VDDD rather than from the NMOS replica. A fixed fraction
* of VDDD gives less overdrive at ss and more at ff. At ss_hot with a 0.2 V
* carrier the NMOS must be fully off for GH to reach VDDD, which MH's drive
* needs more than a fast GH fall. Biased at 0.92 of bn instead, the raw delay
* slope fell to 36 to 40 ps/V at ss, but the slow GH fall left 13 fC a period
* of overlap at tt, which sagged the low rail and raised H2 in the low range
* to -28.6 dBc (power bench). The drawn wiring on ghn and ghp cuts their
* coupled swing, so xchn and xchp were enlarged and the fraction raised from
* 0.535 to 0.56 of VDDD to keep GH's duty at ss_cold with a 0.2 V carrier.

* low side, inverse
xcln   sx   lbn             cap_cmim      w=5.9u   l=5.9u               ; 52 fF, 5 um2 per um of xnl1
xclp   sx   lbp             cap_cmim      w=9.3u   l=9.3u               ; 130 fF, 5 um2 per um of xpl1
xrln   bn   lbn  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.2 ns with xcln
xrlp   bp   lbp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 3 ns with xclp
xnl1   glb  lbn  vss  vss   sg13_lv_nmos  w=6.9u   l=0.13u ng=2         ; first cut's size, since at 0.7 the drawn GL came 35 ps late at ss_cold
xpl1   glb  lbp  vddd vddd  sg13_lv_pmos  w=25u    l=0.13u ng=5         ; first cut's size, glb rises before GH does

* low side, driver
xc2n   glb  gln             cap_cmim      w=6.7u   l=6.7u               ; 67 fF, 5 um2 per um of xnl2
xc2p   glb  glp             cap_cmim      w=6.7u   l=6.7u               ; 67 fF, 5 um2 per um of xpl2
xr2n   bn   gln  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.9 ns with xc2n
xr2p   bp   glp  vss        rppd          w=0.5u   l=30u                ; 16 kohm, 1.9 ns with xc2p
xnl2   gl   gln  vss  vss   sg13_lv_nmos  w=8.5u   l=0.13u ng=2         ; 0.55 of the first cut, 1:1 against the 1:2 of the bias
xpl2   gl   glp  vddd vddd  sg13_lv_pmos  w=8.9u   l=0.13u ng=2         ; 0.55 of the first cut, ML's gate sets most of its power

.ends orma_predriver
