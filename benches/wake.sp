* ORMA wake-up and shutdown
* ------------------------------------------------------------------------------
* wake.sp : EN rises from standby, then falls with the carrier running
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param step=20e-12 rise=5e-9 fall=2350e-9 stop=3400e-9
.csparam carrier={fc}
.csparam tmax={step}
.csparam tstop={stop}
.csparam en_rise={rise}
.csparam en_fall={fall}
.include ../circuits/orma.spice

* supply and reference
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k

* RANGE moves from low to high while EN is still low
vrange  range0  0       pwl(0 0 1n 0 2n {vdd})
rrange  range0  range   1k
ven     en0     0       pwl(0 0 {rise} 0 {rise+1n} {vdd} {fall} {vdd} {fall+1n} 0)
ren     en0     en      1k

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant en  orma_en

* discharged storage, as in standby
.ic v(xorma.vddd)=0 v(xorma.rail)=0 v(xorma.fg)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) i(vdd) i(vref) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
tran $&tmax $&tstop 0 $&tmax
wrdata wake1.txt v(ant) i(vdd) i(vref) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
echo "wake1.txt $&carrier 1 0.4 rise=$&en_rise fall=$&en_fall" > runs.txt
.endc
.end
