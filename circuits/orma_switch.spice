* ------------------------------------------------------------------------------
* orma_switch.spice : NMOS totem pole of the class-D stage
* ------------------------------------------------------------------------------

.subckt orma_switch rail gh gl sw vss

* high side
xmh  rail gh sw  vss  sg13_lv_nmos  w=240u l=0.13u ng=48   ; 21 ohm at ss_cold of 24 allowed, ron table 6.2 kohm*um at vs 0.36 V, vgs 0.68 V

* low side
xml  sw   gl vss vss  sg13_lv_nmos  w=44u  l=0.13u ng=11   ; 21 ohm at ss_hot of 24 allowed, ron table 0.97 kohm*um at vgs 1.04 V

.ends orma_switch
