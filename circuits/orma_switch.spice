* ------------------------------------------------------------------------------
* orma_switch.spice : NMOS totem pole of the class-D stage
* ------------------------------------------------------------------------------

.subckt orma_switch rail gh gl sw vss

* high side
xmh  rail gh sw  vss  sg13_lv_nmos  w=220u l=0.13u ng=44   ; 23 ohm at ss_cold of 24 allowed (switch bench), 21 ohm at 240 um

* low side
xml  sw   gl vss vss  sg13_lv_nmos  w=40u  l=0.13u ng=10   ; 23 ohm at ss_hot of 24 allowed, ron table 0.97 kohm*um at vgs 1.04 V

.ends orma_switch
