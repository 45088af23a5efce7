ORMA core testbench
* ------------------------------------------------------------------------------
* core.sp : switch node swing and rail level of the drawn core alone
* ------------------------------------------------------------------------------

.param vdd=1.2 fc=2.441e9 arf=0.4
.param vtap=0.32 vgate=0.92 rload=700
.include ../circuits/orma_core.spice

* ==============================================================================
* Supplies
* ==============================================================================
* RD of the supply filter stands in for the whole filter; the core's own
* decoupling holds VDDD.
vdd     vdd     0       {vdd}
xrd     vdd     vddd    0     rppd  w=20u l=1.25u

* ==============================================================================
* Carrier and bias
* ==============================================================================
* The tap sink and the IR source into G are stood in by sources behind
* resistors, and FG follows G through the bias filter's resistance.
vrf     rf0     0       sin(0 {arf} {fc})
rrf     rf0     rfin    50
vtap    tap0    0       {vtap}
rtap    tap0    tap     1k
vg      g0      0       {vdd}
rg      g0      g       6.2k
rfg     g       fg      100k

xcore   vdd vddd rfin tap g fg rail sw 0  orma_core

* switching stage load
rsw     sw      0       {rload}

.control
set num_threads=1
save v(sw) v(rail) v(vddd) v(fg)
tran 1p 60n 0 2p
meas tran sw_max  max v(sw)   from=50n to=60n
meas tran sw_min  min v(sw)   from=50n to=60n
meas tran rail_av avg v(rail) from=50n to=60n
meas tran rail_0  avg v(rail) from=40n to=45n
let sw_swing_mv  = 1000*(sw_max - sw_min)
let rail_mv      = 1000*rail_av
let rail_drift_mv = 1000*(rail_av - rail_0)
print sw_swing_mv rail_mv rail_drift_mv
.endc
.end
