* ORMA ripple spur
* ------------------------------------------------------------------------------
* ripple.sp : 20 mV peak at 10 MHz on VDD, high range, both carrier levels
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param arf=0.4 ripple=0.02 fripple=10e6
.param rail_high=0.32 vddd_drop=0.03
.csparam carrier={fc}
.csparam level={arf}
.include ../circuits/orma.spice

* rippled supply, reference and range
vdd     vdd     0       sin({vdd} {ripple} {fripple})
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range   0       {vdd}

* carrier and antenna
vrf     rf0     0       sin(0 {arf} {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* loaded state
.ic v(xorma.vddd)={vdd-vddd_drop} v(xorma.rail)={rail_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 0.4 V carrier
save v(ant) v(xorma.rail) v(xorma.vddd)
tran 1p 500n 95n 4p
wrdata ripple1.txt v(ant) v(xorma.rail) v(xorma.vddd)
echo "ripple1.txt $&carrier 1 $&level" > runs.txt

* 0.2 V carrier
alterparam arf=0.2
reset
save v(ant) v(xorma.rail) v(xorma.vddd)
tran 1p 500n 95n 4p
wrdata ripple2.txt v(ant) v(xorma.rail) v(xorma.vddd)
echo "ripple2.txt $&carrier 1 $&level" >> runs.txt
.endc
.end
