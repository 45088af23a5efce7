* ORMA rail stability
* ------------------------------------------------------------------------------
* stability.sp : 50 uA drawn from the rail, 150 ns to 275 ns, carrier running
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param rail_high=0.32 vddd_drop=0.03
.csparam carrier={fc}
.include ../circuits/orma.spice

* supply, reference and range
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range   0       {vdd}

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* load step, 0.5 ns edges
iload   xorma.rail  0   pwl(0 0 150n 0 150.5n 50u 275n 50u 275.5n 0)

* loaded state
.ic v(xorma.vddd)={vdd-vddd_drop} v(xorma.rail)={rail_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xorma.rail)
tran 1p 400n 80n 4p
wrdata stability1.txt v(xorma.rail)
echo "stability1.txt $&carrier 1 0.4" > runs.txt
.endc
.end
