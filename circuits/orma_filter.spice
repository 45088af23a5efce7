* ------------------------------------------------------------------------------
* orma_filter.spice : VDDD header, soft start and supply filter
* ------------------------------------------------------------------------------

.subckt orma_filter vdd vddd en enb vss

* ==============================================================================
* Header and filter
* ==============================================================================
* CD is inverted PMOS gate capacitance, because NMOS gates of this area leak
* 106 uA at tt and 530 uA at ff_cold. Every 10 um finger is contacted on both
* sides. It is one device in the netlist, since each device costs the same
* simulation time whatever its width.
xhd    vh   hg   vdd  vdd   sg13_lv_pmos  w=800u   l=0.13u ng=80        ; 3.6 ohm at ss_hot, 6 mV at 1.7 mA; 28 nA off at tt
xrd    vh   vddd vss        rppd          w=20u    l=1.25u              ; 20 ohm at tt, drop under 40 mV at ff_cold
xcd    vddd vss  vddd vddd  sg13_lv_pmos  w=31000u l=10u   ng=3100      ; 3.8 nF, 22 uA leakage at tt
xdis   vddd enb  vss  vss   sg13_lv_nmos  w=20u    l=0.13u ng=2         ; 40 ohm at ss_hot, 150 ns with CD

* ==============================================================================
* Soft start
* ==============================================================================
* After standby the header's gate falls through RG while CM holds VH's slope
* at the current through RG over CM. CD then charges at a set slope, not at a
* set gate voltage, and HG falls on to VSS once VDDD stops rising.
xcm    hg   vh              cap_cmim      w=52u    l=52u                ; 4.1 pF, Miller capacitor of the header
xrg    hg   enb  vss        rppd          w=0.5u   l=212u               ; 110 kohm to ENB, so no current flows in standby
xoff   hg   en   vdd  vdd   sg13_lv_pmos  w=2u     l=0.13u              ; holds the header off in standby

* At power-up with EN high, and once the soft start is over, the header's
* gate is pulled hard to VSS, so the supply ramp and not the soft start sets
* the start-up time of orma.
xfull  hg   armb fx   vss   sg13_lv_nmos  w=2u     l=0.13u              ; pulls HG to VSS while ARM is low
xfull2 fx   en   vss  vss   sg13_lv_nmos  w=2u     l=0.13u              ; lets go of HG as soon as EN falls, before ARM is set

* ==============================================================================
* Soft-start select
* ==============================================================================
* ARM is set in standby and cleared once HG has fallen below the plateau of
* the soft start, so with EN high it has one DC state, low, in an operating
* point as on the bench. It floats only between EN rising and HG falling.
xset   arm  en   vdd  vdd   sg13_lv_pmos  w=1u     l=0.13u              ; sets ARM in standby
xca    arm  vss             cap_cmim      w=8u     l=8u                 ; 96 fF, holds ARM low through a supply ramp
xain   armb arm  vss  vss   sg13_lv_nmos  w=1u     l=0.13u              ; static inverter
xaip   armb arm  vdd  vdd   sg13_lv_pmos  w=2u     l=0.13u              ; as xain
xdn    hgl  hg   vss  vss   sg13_lv_nmos  w=4u     l=0.13u              ; about 2000 times xdp's W/L, holds HGL low while HG sits on its plateau
xdp    hgl  enb  vdd  vdd   sg13_lv_pmos  w=0.15u  l=10u                ; weak pull-up, off in standby
xclr   arm  hgl  vss  vss   sg13_lv_nmos  w=1u     l=0.13u              ; clears ARM
.ends orma_filter
