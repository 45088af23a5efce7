* ORMA orma_en testbench for plain ngspice
* ------------------------------------------------------------------------------
* orma_en_tb.sp : supply current, output power and RFIN impedance
* ------------------------------------------------------------------------------
* Run it with PDK_ROOT set:  cd testbench && ngspice -b orma_en_tb.sp
* A corner.inc in the folder where ngspice runs is read before the one beside
* this deck, which holds the typical corner and the schematic core.

.include corner.inc
.include ../circuits/orma.spice

.option method=gear reltol=1e-4 noinit

.param fc=2.441e9 arf=0.4 en=1 rng=1
.param ten=1 trange=1
.param vddd_start=1.16 rail_start=0.36
.csparam carrier={fc}
.csparam supply={vdd}
.csparam celsius={celsius}
.csparam extracted={extracted}

* supply and reference
vdd     vdd     0       {vdd}
vref    vref0   0       {vref}
rref    vref0   vref    1k

* EN and RANGE
* Each level is held from the start of a run, and flips once at ten or
* trange with a 1 ns edge. Both default to 1 s, outside every run, because an
* EN edge starts the soft start (0.7 to 1.7 us) and a RANGE edge moves the rail for
* about 100 ns (benches/wake.sp and benches/range.sp).
ven     en0     0       pwl(0 {en*vdd} {ten} {en*vdd} {ten+1n} {(1-en)*vdd})
ren     en0     en      1k
vrange  range0  0       pwl(0 {rng*vdd} {trange} {rng*vdd} {trange+1n} {(1-rng)*vdd})
rrange  range0  range   1k

* carrier and antenna
vrf     rf0     0       sin(0 {arf} {fc})
rrf     rf0     rfin    50
rant    ant     0       50

xorma   vdd 0 rfin vref range ant en  orma_en

.ic v(xorma.vddd)={vddd_start} v(xorma.rail)={rail_start}

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
* parses the kit's RF transistor models, which nothing here uses
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
set norefvalue

echo "testbench: VDD $&supply V, $&celsius C, VREF 0.6 V behind 1 kohm"
if $&extracted
  echo "testbench: core extracted from the layout"
else
  echo "testbench: core from the schematic"
end
echo "" > states.txt

* ==============================================================================
* Standby
* ==============================================================================
* EN low with the 0.4 V carrier running, from discharged storage, which is
* where EN low leaves it. The supply current still falls by about 2 nA with a
* 20 ns time constant as the carrier's coupling into the unpowered pre-driver
* settles, so the window is the last 96 carrier periods of a 120 ns run.
alterparam en = 0
alterparam rng = 1
alterparam arf = 0.4
alterparam fc = 2.441e9
alterparam vddd_start = 0
alterparam rail_start = 0
reset
save v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
tran 8p 120n 60n 8p
let stop = 120n
let start = stop - 96/$&carrier
let half = stop - 48/$&carrier
meas tran idd avg i(vdd) from=$&start to=$&stop
meas tran idd_first avg i(vdd) from=$&start to=$&half
meas tran idd_last avg i(vdd) from=$&half to=$&stop
meas tran iref avg i(vref) from=$&start to=$&stop
meas tran vddd avg v(xorma.vddd) from=$&start to=$&stop
meas tran rail avg v(xorma.rail) from=$&start to=$&stop
let w = 2*pi*$&carrier
let ant_c = v(ant)*cos(w*time)
let ant_s = v(ant)*sin(w*time)
meas tran antc avg ant_c from=$&start to=$&stop
meas tran ants avg ant_s from=$&start to=$&stop
let pout = 10*log10(2*(antc^2 + ants^2)/50/1m)
let idd_na = -1e9*idd
let iref_na = -1e9*iref
let change_na = 1e9*(idd_first - idd_last)
let vddd_mv = 1e3*vddd
let rail_mv = 1e3*rail
wrdata standby.txt v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
echo "standby standby.txt 2.441e9 1 0.4 0 $&start $&stop" >> states.txt
echo ""
echo "standby: EN low, RANGE high, 0.4 V carrier at 2.441 GHz, from discharged storage"
echo "standby: mean over the 96 periods from $&start to $&stop s"
echo "standby: I(VDD) changed by $&change_na nA from the first half of the window to the second"
echo "standby.idd_na = $&idd_na"
echo "standby.iref_na = $&iref_na"
echo "standby.pout_dbm = $&pout"
echo "standby.vddd_mv = $&vddd_mv"
echo "standby.rail_mv = $&rail_mv"

* ==============================================================================
* Enabled, carrier absent
* ==============================================================================
* The state is DC, so the operating point is its settled value. A 20 ns run
* from it shows that nothing oscillates, and its mean is the figure.
alterparam en = 1
alterparam arf = 0
foreach case 1 0
  alterparam rng = $case
  reset
  op
  let vddd = v(xorma.vddd)
  let rail = v(xorma.rail)
  alterparam vddd_start = $&vddd
  alterparam rail_start = $&rail
  if $case
    set name = idle_high
    set word = high
  else
    set name = idle_low
    set word = low
  end
  reset
  save v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
  tran 8p 20n 0 8p
  let stop = 20n
  let start = 10n
  meas tran idd avg i(vdd) from=$&start to=$&stop
  meas tran idd_min min i(vdd) from=$&start to=$&stop
  meas tran idd_max max i(vdd) from=$&start to=$&stop
  meas tran iref avg i(vref) from=$&start to=$&stop
  meas tran vddd avg v(xorma.vddd) from=$&start to=$&stop
  meas tran rail avg v(xorma.rail) from=$&start to=$&stop
  meas tran fg avg v(xorma.fg) from=$&start to=$&stop
  let idd_ma = -1e3*idd
  let swing_ua = 1e6*(idd_max - idd_min)
  let iref_ua = -1e6*iref
  wrdata {$name}.txt v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
  echo "$name {$name}.txt 2.441e9 $case 0 1 $&start $&stop" >> states.txt
  echo ""
  echo "{$name}: EN high, RANGE $word, carrier absent, from the operating point"
  echo "{$name}: mean from $&start to $&stop s, I(VDD) within $&swing_ua uA peak to peak"
  echo "{$name}.idd_ma = $&idd_ma"
  echo "{$name}.iref_ua = $&iref_ua"
  echo "{$name}.vddd_v = $&vddd"
  echo "{$name}.rail_v = $&rail"
  echo "{$name}.fg_v = $&fg"
end

* ==============================================================================
* Transmitting
* ==============================================================================
* The 0.4 V carrier at three channels in each range. VDDD settles behind CD
* (3.8 nF) with a time constant near 80 ns, and a start 3 mV off its loaded
* value still charges CD with about 2.5 % of I(VDD) after 50 ns. Two 20 ns
* probes from VDDD 45 mV and 30 mV under VDD therefore find the loaded start
* first. The change of VDDD's mean from one 8-period window to the next, at
* the end of a probe, is linear in the start and zero at the loaded value, so
* one secant step gives it. Taking the change against the start instead left
* VDDD 0.1 mV high, because the first nanoseconds of a run move it. RAIL
* starts where the probes left it. The measuring run then lasts 40 ns, and
* its window is the last 48 periods. RAIL and FG still move in it at the slow
* corners, and a 240 ns run at ss_hot read I(VDD) 0.6 % and the output power
* 0.02 dB higher at its end.
set tx_names = ( tx_high_2402 tx_high_2441 tx_high_2480 tx_low_2402 tx_low_2441 tx_low_2480 )
set tx_words = ( high high high low low low )
set tx_ranges = ( 1 1 1 0 0 0 )
set tx_carriers = ( 2.402e9 2.441e9 2.480e9 2.402e9 2.441e9 2.480e9 )
set tx_rails = ( 0.36 0.36 0.36 0.12 0.12 0.12 )

alterparam en = 1
alterparam arf = 0.4
foreach case 1 2 3 4 5 6
  set name = $tx_names[$case]
  alterparam rng = $tx_ranges[$case]
  alterparam fc = $tx_carriers[$case]
  alterparam rail_start = $tx_rails[$case]

* loaded start
* Vectors belong to the run that made them, so the probes' figures are
* carried to the next run as variables.
  let probe = $&supply - 0.045
  set probe_first = "$&probe"
  alterparam vddd_start = $probe_first
  reset
  save v(xorma.vddd) v(xorma.rail)
  tran 8p 20n 10n 8p
  let from = 20n - 8/$&carrier
  let early = 20n - 16/$&carrier
  meas tran probe_early avg v(xorma.vddd) from=$&early to=$&from
  meas tran probe_vddd avg v(xorma.vddd) from=$&from to=20n
  meas tran probe_rail avg v(xorma.rail) from=$&from to=20n
  let moved = probe_vddd - probe_early
  set moved_first = "$&moved"
  set rail_first = "$&probe_rail"

  let probe = $&supply - 0.030
  set probe_second = "$&probe"
  alterparam vddd_start = $probe_second
  reset
  save v(xorma.vddd) v(xorma.rail)
  tran 8p 20n 10n 8p
  let from = 20n - 8/$&carrier
  let early = 20n - 16/$&carrier
  meas tran probe_early avg v(xorma.vddd) from=$&early to=$&from
  meas tran probe_vddd avg v(xorma.vddd) from=$&from to=20n
  meas tran probe_rail avg v(xorma.rail) from=$&from to=20n
  let moved = probe_vddd - probe_early

  let vddd_start = $probe_first - $moved_first*($probe_second - $probe_first)/(moved - $moved_first)
  let share = (vddd_start - $probe_first)/($probe_second - $probe_first)
  let rail_start = $rail_first + share*(probe_rail - $rail_first)
  set vddd_start = "$&vddd_start"
  set rail_start = "$&rail_start"
  alterparam vddd_start = $vddd_start
  alterparam rail_start = $rail_start

* measuring run
  reset
  save v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
  tran 8p 40n 18n 8p
  let stop = 40n
  let start = stop - 48/$&carrier
  let head = start + 4/$&carrier
  let tail = stop - 4/$&carrier
  meas tran idd avg i(vdd) from=$&start to=$&stop
  meas tran iref avg i(vref) from=$&start to=$&stop
  meas tran vddd avg v(xorma.vddd) from=$&start to=$&stop
  meas tran rail avg v(xorma.rail) from=$&start to=$&stop
  meas tran vddd_head avg v(xorma.vddd) from=$&start to=$&head
  meas tran vddd_tail avg v(xorma.vddd) from=$&tail to=$&stop
  meas tran rail_head avg v(xorma.rail) from=$&start to=$&head
  meas tran rail_tail avg v(xorma.rail) from=$&tail to=$&stop
  meas tran fg_head avg v(xorma.fg) from=$&start to=$&head
  meas tran fg_tail avg v(xorma.fg) from=$&tail to=$&stop

  let w = 2*pi*$&carrier
  let ant_c = v(ant)*cos(w*time)
  let ant_s = v(ant)*sin(w*time)
  let rfin_c = v(rfin)*cos(w*time)
  let rfin_s = v(rfin)*sin(w*time)
  let into_c = -i(vrf)*cos(w*time)
  let into_s = -i(vrf)*sin(w*time)
  meas tran antc avg ant_c from=$&start to=$&stop
  meas tran ants avg ant_s from=$&start to=$&stop
  meas tran rfinc avg rfin_c from=$&start to=$&stop
  meas tran rfins avg rfin_s from=$&start to=$&stop
  meas tran intoc avg into_c from=$&start to=$&stop
  meas tran intos avg into_s from=$&start to=$&stop

* The phasors are 2(c - js), so their ratio needs no factor 2.
  let pout = 10*log10(2*(antc^2 + ants^2)/50/1m)
  let squared = intoc^2 + intos^2
  let zin_re = (rfinc*intoc + rfins*intos)/squared
  let zin_im = (rfinc*intos - rfins*intoc)/squared
  let idd_ma = -1e3*idd
  let iref_ua = -1e6*iref
  let drift_mv = 1e3*(vddd_tail - vddd_head)
  let rail_drift_mv = 1e3*(rail_tail - rail_head)
  let fg_drift_mv = 1e3*(fg_tail - fg_head)
  let storage_ua = 1e6*3.8n*(vddd_tail - vddd_head)/(tail - start)
  let storage_pct = 100*storage_ua/(1e3*idd_ma)
  let carrier_ghz = $&carrier/1e9

  wrdata {$name}.txt v(ant) i(vdd) i(vref) v(rfin) i(vrf) v(xorma.vddd) v(xorma.rail) v(xorma.fg)
  echo "$name {$name}.txt $&carrier $tx_ranges[$case] 0.4 1 $&start $&stop" >> states.txt
  echo ""
  echo "{$name}: EN high, RANGE $tx_words[$case], 0.4 V carrier at $&carrier_ghz GHz"
  echo "{$name}: VDDD started at $vddd_start V and RAIL at $rail_start V, found by two probes"
  echo "{$name}: mean over the 48 periods from $&start to $&stop s"
  echo "{$name}: VDDD moved $&drift_mv mV, RAIL $&rail_drift_mv mV and FG $&fg_drift_mv mV across the window"
  echo "{$name}: CD took $&storage_ua uA, $&storage_pct % of I(VDD)"
  echo "{$name}.idd_ma = $&idd_ma"
  echo "{$name}.iref_ua = $&iref_ua"
  echo "{$name}.pout_dbm = $&pout"
  echo "{$name}.zin_re_ohm = $&zin_re"
  echo "{$name}.zin_im_ohm = $&zin_im"
  echo "{$name}.vddd_v = $&vddd"
  echo "{$name}.rail_v = $&rail"
  echo "{$name}.storage_pct = $&storage_pct"
end
echo ""
echo "testbench: done"
.endc
.end
