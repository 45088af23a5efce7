* two devices in fingers, as Magic writes them
.subckt pair a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=1.2p pd=6.4u as=0.5p ps=2.2u w=2u l=0.13u
X1 vss g a vss sg13_lv_nmos ad=0.3p pd=1.4u as=0.9p ps=4.6u w=2u l=0.13u
X2 b g vdd vdd sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=3u l=0.13u
X3 b g vdd vdd sg13_lv_pmos ad=0.8p pd=4.4u as=0.8p ps=4.4u w=3u l=0.26u
X4 a vss cap_cmim l=10u w=10u
X5 a b vss rppd l=20u w=0.5u b=1 ps=0.18u
C0 a vss 1.5f
C1 a b 0.25f
.ends pair
