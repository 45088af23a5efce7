* ORMA range change
* ------------------------------------------------------------------------------
* range.sp : RANGE falls at 100 ns and rises at 360 ns, 1 ns edges
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param step=16e-12
.param steady=1 vddd_drop=0.03 rail_start=0.32 rforce=1e12
.csparam carrier={fc}
.csparam newton={steady}
.csparam tmax={step}
.include ../circuits/orma.spice

* supply, reference and range
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range0  0       pwl(0 {vdd} 100n {vdd} 101n 0 360n 0 361n {vdd})
rrange  range0  range   1k

* carrier and antenna
vrf     rf0     0       sin(0 0.4 {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* start forces
* They hold VDDD and RAIL through 0.1 ohm in the short runs that find the
* loaded start, and are left open (1 Tohm) in the measuring run.
* FG needs no force, since its operating point is already its loaded value
* (no DC flows in RF, and the replica that sets G does not see the carrier).
vfvddd  fvddd   0       {vdd-vddd_drop}
rfvddd  fvddd   xorma.xpa.vddd  {rforce}
vfrail  frail   0       {rail_start}
rfrail  frail   xorma.xpa.rail  {rforce}

.ic v(xorma.xpa.vddd)={vdd-vddd_drop} v(xorma.xpa.rail)={rail_start}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* loaded start of the high range
* Two 10 ns runs hold VDDD and RAIL at two levels 15 mV and 10 mV apart.
* The mean force current is zero at the loaded value, so one secant step on
* it gives the start. steady=0 keeps the fixed guesses. The start's
* measurements go to start.log, not among the figures.
if $&newton
  alterparam rforce = 0.1
  reset
  save v(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
  tran 4p 10n 0 4p
  let from = 10n - 10/$&carrier
  meas tran force_vddd1 avg v(xorma.xpa.vddd) from=$&from to=10n >> start.log
  meas tran force_rail1 avg v(xorma.xpa.rail) from=$&from to=10n >> start.log
  meas tran force_iddd1 avg i(vfvddd) from=$&from to=10n >> start.log
  meas tran force_irail1 avg i(vfrail) from=$&from to=10n >> start.log
  meas tran force_supply avg v(vdd) from=$&from to=10n >> start.log
  set force_vddd1 = "$&force_vddd1"
  set force_rail1 = "$&force_rail1"
  set force_iddd1 = "$&force_iddd1"
  set force_irail1 = "$&force_irail1"
  set force_supply = "$&force_supply"

  alterparam vddd_drop = 0.045
  alterparam rail_start = 0.31
  reset
  save v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
  tran 4p 10n 0 4p
  let from = 10n - 10/$&carrier
  meas tran force_vddd2 avg v(xorma.xpa.vddd) from=$&from to=10n >> start.log
  meas tran force_rail2 avg v(xorma.xpa.rail) from=$&from to=10n >> start.log
  meas tran force_iddd2 avg i(vfvddd) from=$&from to=10n >> start.log
  meas tran force_irail2 avg i(vfrail) from=$&from to=10n >> start.log
  let vddd0 = $force_vddd1 - $force_iddd1*(force_vddd2 - $force_vddd1)/(force_iddd2 - $force_iddd1)
  let rail0 = $force_rail1 - $force_irail1*(force_rail2 - $force_rail1)/(force_irail2 - $force_irail1)
  let drop0 = $force_supply - vddd0
  echo "start: vddd $&vddd0 rail $&rail0"
  alterparam vddd_drop = $&drop0
  alterparam rail_start = $&rail0
  alterparam rforce = 1e12
  reset
end

* measuring run
* Each state is held 260 ns, so a settling time up to 210 ns can be read
* against the state's last 50 ns, and a longer one fails.
save v(ant) i(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.g) v(xorma.xpa.fg)
tran $&tmax 620n 75n $&tmax
wrdata range1.txt v(ant) i(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.g) v(xorma.xpa.fg)
echo "range1.txt $&carrier 1 0.4" > runs.txt
.endc
.end
