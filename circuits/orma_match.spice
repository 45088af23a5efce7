* ------------------------------------------------------------------------------
* orma_match.spice : series resonator and L-section to the antenna
* ------------------------------------------------------------------------------

.subckt orma_match sw ant vss

* series resonator and DC block
l1   sw  n1   17n                                 ; 2f rejection of 14 dB or more over corners and band
rl1  n1  n2   26.1                                ; Q = 10 at 2.441 GHz
xcb  n2  m    cap_cmim w=13.6u l=13.6u            ; 0.28 pF, cancels L1 and the residual at m

* L-section, 50 ohm up to 129 ohm at sw
xcm  m   vss  cap_cmim w=22.25u l=22.25u          ; 0.75 pF
l2   m   n3   3.6n                                ; low Q, so 121 to 135 ohm over cap corners and band
rl2  n3  ant  5.52                                ; Q = 10 at 2.441 GHz

.ends orma_match
