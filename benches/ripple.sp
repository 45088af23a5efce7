* ORMA ripple spur
* ------------------------------------------------------------------------------
* ripple.sp : 20 mV peak ripple on VDD, high range, both carrier levels
* ------------------------------------------------------------------------------

.param fc=2.441e9 vdd=1.2 vref=0.6
.param arf=0.4 ripple=0.02 fripple=10e6 window={max(200n, 2/fripple)} lead=100n
.param rippled=1 steady=1 step=8e-12
.param vddd_drop=0.03 rail_start=0.32 rforce=1e12
.param cd=3.8n                  ; CD's design value, for the ripple's start only
.csparam carrier={fc}
.csparam offset={fripple}
.csparam span={window}
.csparam stop={lead+window}
.csparam newton={steady}
.csparam swing_peak={ripple}
.csparam capacitance={cd}
.csparam first={lead-2n}
.csparam tmax={step}
.include ../circuits/orma.spice

* rippled supply, reference and range
vdd     vdd     0       sin({vdd} {ripple*rippled} {fripple})
vref    vref0   0       {vref}
rref    vref0   vref    1k
vrange  range0  0       {vdd}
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

set levels = ( 0.4 0.2 )
echo "" > runs.txt

foreach case 1 2
  alterparam arf = $levels[$case]
  alterparam rail_start = 0.32
  alterparam vddd_drop = 0.03

* loaded start
* Two 10 ns runs on a steady supply hold VDDD and RAIL at two levels. The
* mean force current is zero at the loaded value, so one secant step on it
* gives the start. Its slope is also VDDD's conductance G, so VDDD starts
* on the ripple's steady state through RD and CD, which at t = 0 lies
* (A/RD) wCD / (G^2 + (wCD)^2) below the mean. steady=0 keeps the fixed guesses.
* The start's measurements go to start.log, not among the figures.
  if $&newton
    alterparam rforce = 0.1
    alterparam rippled = 0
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
    let rd = @n.xorma.xpa.xfilt.xrd.nr1[r_dc]
    set rd = "$&rd"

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
    let conductance = -(force_iddd2 - $force_iddd1)/(force_vddd2 - $force_vddd1)
    let wcd = 2*pi*$&offset*$&capacitance
    let swing = $&swing_peak/$rd*wcd/(conductance^2 + wcd^2)
    let drop0 = $force_supply - vddd0 + swing
    echo "start $case: vddd $&vddd0 less $&swing, rail $&rail0, rd $rd"
    alterparam vddd_drop = $&drop0
    alterparam rail_start = $&rail0
    alterparam rforce = 1e12
    alterparam rippled = 1
  end

* measuring run
* 100 ns of lead, since the sidebands of the first 100 ns still read 0.1 to
* 0.2 dB off the settled ones. The 8 ps step moves them by 0.13 dB at most
* (ORMA design notes, 4.5).
  reset
  save v(ant) i(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.fg)
  tran $&tmax $&stop $&first $&tmax
  wrdata ripple{$case}.txt v(ant) i(vdd) v(xorma.xpa.vddd) v(xorma.xpa.rail) v(xorma.xpa.fg)
  echo "ripple{$case}.txt $&carrier 1 $levels[$case] fripple=$&offset window=$&span" >> runs.txt
end
.endc
.end
