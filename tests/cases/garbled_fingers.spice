* a finger line cut short
.subckt pair a g vss
X0 a g vss vss sg13_lv_nmos ad=1.2p pd=6.4u as=0.5p ps=2.2u w=2u l=0.13u
X1 vss g sg13_lv_nmos ad=0.3p pd=1.4u as=0.9p w=2u l=0.13u
.ends pair
