* ------------------------------------------------------------------------------
* orma_match.spice : series resonator and L-section to the antenna
* ------------------------------------------------------------------------------

.subckt orma_match sw ant vss

* series resonator and DC block
l1   sw  n1   17n                                 ; with the trap, 2f rejection of 34 dB or more over corners and band
rl1  n1  n2   26.1                                ; Q = 10 at 2.441 GHz
xcb  n2  m    cap_cmim w=13.6u l=13.6u            ; 0.28 pF, cancels L1 and the residual at m

* L-section, 50 ohm up to 125 ohm at sw
* The shunt element is a series LT-CM trap tuned to 4.87 GHz, the second
* harmonic of mid-band, and looks like 0.75 pF at the carrier. 4.87 GHz sits
* midway, in ratio, between the band's 2f edges at the +10 % and -10 % MIM
* corners, so neither corner detunes it further than the other.
lt   m   n4   1.9n                                ; 1/(w0^2 CM) with w0 = 2 pi 4.87 GHz
rlt  n4  n5   2.91                                ; Q = 10 at 2.441 GHz
xcm  n5  vss  cap_cmim w=19.3u l=19.3u            ; 0.562 pF, 0.75 pF with LT at 2.441 GHz
l2   m   n3   3.6n                                ; low Q, so 114 to 133 ohm over cap corners and band
rl2  n3  ant  5.52                                ; Q = 10 at 2.441 GHz

.ends orma_match
