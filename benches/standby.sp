* ORMA standby
* ------------------------------------------------------------------------------
* standby.sp : EN low with the carrier running, from a discharged state
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param step=8e-12
.csparam carrier={fc}
.csparam tmax={step}
.include ../circuits/orma.spice

* supply, reference, range and enable
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range0  0       {vdd}
rrange  range0  range   1k
ven     en0     0       0
ren     en0     en      1k

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant en  orma_en

* discharged storage
.ic v(xorma.vddd)=0 v(xorma.rail)=0 v(xorma.fg)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The window is the last 20 ns, 48 carrier periods. The supply current
* rises by about 3 nA when the carrier starts and takes some 20 ns to fall
* back, so the window starts at 100 ns.
save v(ant) i(vdd) i(vref) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
tran $&tmax 120n 0 $&tmax
wrdata standby1.txt v(ant) i(vdd) i(vref) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
echo "standby1.txt $&carrier 1 0.4" > runs.txt
.endc
.end
