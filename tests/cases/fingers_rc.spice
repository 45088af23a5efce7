* Two fingers of one device and one of another, each finger on nodes of its
* own, as Magic writes a netlist with wire resistance.
.subckt cell a g vss out
X0 a__1 g vss__1 vss__1 sg13_lv_nmos w=2u l=0.13u as=0.5p ad=0.4p ps=3u pd=2.5u
X1 vss__2 g a__2 vss__1 sg13_lv_nmos w=2u l=0.13u as=0.4p ad=0.5p ps=2.5u pd=3u
X2 out a__3 vss__3 vss__3 sg13_lv_nmos w=1u l=0.13u as=0.2p ad=0.2p ps=1.4u pd=1.4u
R0 a__1 a__2 0.8
R1 vss__1 vss__2 0.6
R2 a__2 a__3 12.5
R3 vss__2 vss__3 3.0
R4 vss__1 vss 0.5
C0 a__3 vss__3 2f
.ends cell
