* ORMA range change
* ------------------------------------------------------------------------------
* range.sp : RANGE falls at 100 ns and rises at 550 ns, 100 ps edges
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param rail_high=0.32 vddd_drop=0.03
.csparam carrier={fc}
.include ../circuits/orma.spice

* supply, reference and range
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range   0       pwl(0 {vdd} 100n {vdd} 100.1n 0 550n 0 550.1n {vdd})

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* loaded state of the high range
.ic v(xorma.vddd)={vdd-vddd_drop} v(xorma.rail)={rail_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(xorma.rail) v(xorma.g) v(xorma.fg)
tran 1p 1000n 75n 4p
wrdata range1.txt v(ant) v(xorma.rail) v(xorma.g) v(xorma.fg)
echo "range1.txt $&carrier 1 0.4" > runs.txt
.endc
.end
