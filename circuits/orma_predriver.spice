* ------------------------------------------------------------------------------
* orma_predriver.spice : split-gate input, gate drivers and VDDD filter
* ------------------------------------------------------------------------------

.subckt orma_predriver vdd vddd rfin gh gl vss

* ==============================================================================
* VDDD filter
* ==============================================================================
* CD is gate capacitance in two large devices. Every 10 um finger is contacted
* on both sides, which leaves 0.07 ohm of channel at ss_cold against 4.2 ohm
* of |Z_CD| at 10 MHz.
xrd    vdd  vddd vss        rppd          w=20u    l=1.15u              ; 19 ohm, 39 mV drop at ff_cold with CD leakage
xcd1   vss  vddd vss  vss   sg13_lv_nmos  w=15500u l=10u   ng=1550      ; 1.9 nF, half of CD
xcd2   vss  vddd vss  vss   sg13_lv_nmos  w=15500u l=10u   ng=1550      ; 1.9 nF, 13.7 dB at 10 MHz with RD at ss_cold

* ==============================================================================
* Input stage
* ==============================================================================

* coupling
xcn    rfin gn              cap_cmim      w=14u    l=14u                ; 294 fF, passes 88% of RFIN to gn at tt
xcp    rfin gp              cap_cmim      w=14u    l=14u                ; 294 fF, passes 82% of RFIN to gp at tt

* replicas
xrrn   vddd bn   vss        rppd          w=0.5u   l=50u                ; 26 kohm, 16 uA at ss_cold
xmnr   bn   bn   vss  vss   sg13_lv_nmos  w=1u     l=0.13u              ; 16 uA/um at ss_cold, vgs near 0.62 V (gmid table)
xrrp   bp   vss  vss        rppd          w=0.5u   l=50u                ; 26 kohm, as xrrn
xmpr   bp   bp   vddd vddd  sg13_lv_pmos  w=2u     l=0.13u              ; twice xmnr, PMOS carries half per um (gmid table, 0.6 V)

* gate bias
xrbn   bn   gn   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 26 MHz corner with xcn
xrbp   bp   gp   vss        rppd          w=0.5u   l=40u                ; 21 kohm, 26 MHz corner with xcp

* split-gate inverters, one for each path
xmnh   xh   gn   vss  vss   sg13_lv_nmos  w=8.6u   l=0.13u ng=2         ; 1:2.2, equal pull at the crossing
xmph   xh   gp   vddd vddd  sg13_lv_pmos  w=19.2u  l=0.13u ng=4         ; 1:2.2, equal pull at the crossing
xmnl   xl   gn   vss  vss   sg13_lv_nmos  w=8.8u   l=0.13u ng=2         ; fast fall of XL, so GL falls before GH rises
xmpl   xl   gp   vddd vddd  sg13_lv_pmos  w=12.5u  l=0.13u ng=3         ; slow rise of XL, so GL rises after GH falls

* ==============================================================================
* High-side driver
* ==============================================================================
xnh    gh   xh   vss  vss   sg13_lv_nmos  w=11.4u  l=0.13u ng=3         ; one stage to MH keeps S low, full swing at ss_cold
xph    gh   xh   vddd vddd  sg13_lv_pmos  w=19u    l=0.13u ng=4         ; 1.7:1, GH rise slightly slower than its fall

* ==============================================================================
* Low-side driver
* ==============================================================================
xnl1   l1   xl   vss  vss   sg13_lv_nmos  w=3.8u   l=0.13u              ; weak, delays the GL rise
xpl1   l1   xl   vddd vddd  sg13_lv_pmos  w=10.5u  l=0.13u ng=3         ; strong, speeds the GL fall
xnl2   gl   l1   vss  vss   sg13_lv_nmos  w=6.9u   l=0.13u ng=2         ; drives ML (48 um), fanout 4
xpl2   gl   l1   vddd vddd  sg13_lv_pmos  w=8u     l=0.13u ng=2         ; 1.2:1, GL rises late for non-overlap

.ends orma_predriver
