* ------------------------------------------------------------------------------
* orma_filter.spice : VDDD supply filter of the pre-driver
* ------------------------------------------------------------------------------

.subckt orma_filter vdd vddd vss

* CD is inverted PMOS gate capacitance in two large devices, because NMOS gates
* of this area leak 106 uA at tt and 530 uA at ff_cold. Every 10 um finger is
* contacted on both sides.
xrd    vdd  vddd vss        rppd          w=20u    l=1.25u              ; 20 ohm at tt, drop under 40 mV at ff_cold
xcd1   vddd vss  vddd vddd  sg13_lv_pmos  w=15500u l=10u   ng=1550      ; 1.9 nF, half of CD, 11 uA leakage at tt
xcd2   vddd vss  vddd vddd  sg13_lv_pmos  w=15500u l=10u   ng=1550      ; 1.9 nF, half of CD
.ends orma_filter
