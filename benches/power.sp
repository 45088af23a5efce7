* ORMA output power, harmonics and supply power
* ------------------------------------------------------------------------------
* power.sp : both ranges at 0.4 V and 0.2 V carrier from a loaded start
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param rng=1 arf=0.4 steady=1
.param vddd_drop=0.03 rail_start=0.32 rforce=1e12 force=30n force_step=8e-12 step=5e-12
.csparam carrier={fc}
.csparam newton={steady}
.csparam force_stop={force}
.csparam fstep={force_step}
.csparam mstep={step}
.include ../circuits/orma.spice

* supply, reference and range
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range0  0       {rng*vdd}
rrange  range0  range   1k

* carrier and antenna
vrf     rf0     0       sin(0 {arf} {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant  orma

* start forces
* They hold VDDD and RAIL through 0.1 ohm in the short runs that find the
* loaded start, and are left open (1 Tohm) in the measuring runs.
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

* cases: range, carrier level and the rail's first guess
set ranges = ( 1 0 0 1 )
set levels = ( 0.4 0.4 0.2 0.2 )
set guesses = ( 0.32 0.10 0.10 0.32 )
echo "" > runs.txt

foreach case 1 2 3 4
  alterparam rng = $ranges[$case]
  alterparam arf = $levels[$case]
  alterparam rail_start = $guesses[$case]
  alterparam vddd_drop = 0.03

* loaded start
* Two runs (force, 30 ns) hold VDDD and RAIL at two levels 15 mV and 10 mV
* apart. They last 30 ns because the pre-driver's bias is still settling at
* 10 ns, which left VDDD's start a few tenths of a millivolt off and needed
* a 100 ns lead before the window.
* The mean force current is zero at the loaded value, so one secant step on
* it gives the start. steady=0 keeps the fixed guesses. The start's
* measurements go to start.log, not among the figures. The force runs take
* an 8 ps step and the measuring run 5 ps, since H3 moves by 1 to 1.8 dB at
* 8 ps (design notes 4.5 and 8.10).
  if $&newton
    alterparam rforce = 0.1
    reset
    save v(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
    tran $&fstep $&force_stop 0 $&fstep
    let from = $&force_stop - 10/$&carrier
    meas tran force_vddd1 avg v(xorma.xpa.vddd) from=$&from to=$&force_stop >> start.log
    meas tran force_rail1 avg v(xorma.xpa.rail) from=$&from to=$&force_stop >> start.log
    meas tran force_iddd1 avg i(vfvddd) from=$&from to=$&force_stop >> start.log
    meas tran force_irail1 avg i(vfrail) from=$&from to=$&force_stop >> start.log
    meas tran force_supply avg v(vdd) from=$&from to=$&force_stop >> start.log
    set force_vddd1 = "$&force_vddd1"
    set force_rail1 = "$&force_rail1"
    set force_iddd1 = "$&force_iddd1"
    set force_irail1 = "$&force_irail1"
    set force_supply = "$&force_supply"

    alterparam vddd_drop = 0.045
    let lower = $guesses[$case] - 0.01
    alterparam rail_start = $&lower
    reset
    save v(xorma.xpa.vddd) v(xorma.xpa.rail) i(vfvddd) i(vfrail)
    tran $&fstep $&force_stop 0 $&fstep
    let from = $&force_stop - 10/$&carrier
    meas tran force_vddd2 avg v(xorma.xpa.vddd) from=$&from to=$&force_stop >> start.log
    meas tran force_rail2 avg v(xorma.xpa.rail) from=$&from to=$&force_stop >> start.log
    meas tran force_iddd2 avg i(vfvddd) from=$&from to=$&force_stop >> start.log
    meas tran force_irail2 avg i(vfrail) from=$&from to=$&force_stop >> start.log
    let vddd0 = $force_vddd1 - $force_iddd1*(force_vddd2 - $force_vddd1)/(force_iddd2 - $force_iddd1)
    let rail0 = $force_rail1 - $force_irail1*(force_rail2 - $force_rail1)/(force_irail2 - $force_irail1)
    let drop0 = $force_supply - vddd0
    echo "start $case: vddd $&vddd0 rail $&rail0"
    alterparam vddd_drop = $&drop0
    alterparam rail_start = $&rail0
    alterparam rforce = 1e12
  end

* measuring run
  reset
  save v(ant) i(vdd) v(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.fg)
  tran $&mstep 90n 45n $&mstep
  wrdata power{$case}.txt v(ant) i(vdd) v(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.fg)
  echo "power{$case}.txt $&carrier $ranges[$case] $levels[$case]" >> runs.txt
end
.endc
.end
