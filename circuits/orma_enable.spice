* ------------------------------------------------------------------------------
* orma_enable.spice : EN inverter, follower switch and standby clamps
* ------------------------------------------------------------------------------

.subckt orma_enable vdd en enb vdf rail sw vss

* EN inverter
* EN itself drives the few small gates that want it high, so only its
* complement is buffered.
xnb    enb   en    vss  vss  sg13_lv_nmos  w=2u   l=0.13u          ; drives the switch gates below and in orma_filter
xpb    enb   en    vdd  vdd  sg13_lv_pmos  w=4u   l=0.13u          ; twice the NMOS for a mid-rail threshold

* follower drain switch
* With FG and RAIL at VSS, MF alone would leak about 75 nA at tt. Releasing
* RAIL does not stop it, because RBL (31 kohm) holds the rail within a few mV
* of VSS at that current. The switch opens MF's drain instead.
xsf    vdf   enb   vdd  vdd  sg13_lv_pmos  w=80u  l=0.13u ng=8     ; 36 ohm at ss_hot, 20 mV at 0.55 mA

* rail clamp
xcr    rail  enb   vss  vss  sg13_lv_nmos  w=4u   l=0.13u          ; 200 ohm at ss_hot, 8 ns with CR

* output clamp
* GH and GL sit inside the drawn core. With VDDD discharged they still carry
* enough carrier, through the unpowered pre-driver's capacitances, to put
* -59.6 dBm on the antenna at tt, so SW is shorted in standby.
xcsw   sw    enb   vss  vss  sg13_lv_nmos  w=10u  l=0.13u ng=2     ; 80 ohm at ss_hot, 10 fF on SW when off
.ends orma_enable
