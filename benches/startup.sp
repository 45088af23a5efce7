* ORMA start-up
* ------------------------------------------------------------------------------
* startup.sp : supply, reference and RANGE ramp from zero in 100 ns, no .ic
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param step=16e-12
.csparam carrier={fc}
.csparam tmax={step}
.include ../circuits/orma.spice

* ramped supply, reference and range
vdd     vdd     0       pwl(0 0 100n {vdd})
vref    vref0   0       pwl(0 0 100n {vref})
rref    vref0   vref    1k
vrange  range0  0       pwl(0 0 100n {vdd})
rrange  range0  range   1k

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A settling time up to 1000 ns, the limit, can be read against the last
* 100 ns; a later one reads as a failure.
save v(ant) v(xorma.xpa.rail) v(xorma.xpa.vddd)
tran $&tmax 1100n 0 $&tmax
wrdata startup1.txt v(ant) v(xorma.xpa.rail) v(xorma.xpa.vddd)
echo "startup1.txt $&carrier 1 0.4" > runs.txt
.endc
.end
