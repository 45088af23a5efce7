ORMA rail path testbench
* ------------------------------------------------------------------------------
* rail.sp : follower and bias, levels, range steps, ripple
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.6 ripple=0 toggle=1 start=0

.include ../../circuits/orma_follower.spice
.include ../../circuits/orma_bias.spice

* ==============================================================================
* Sources
* ==============================================================================
* start=1 ramps VDD, VREF and RANGE from zero in 100 ns. toggle=1 holds RANGE
* low, raises it at 200 ns and drops it at 800 ns; toggle=0 holds it high.
vsupply  vddramp 0    pwl(0 {vdd*(1-start)} 100n {vdd})
vripple  vdd vddramp  sin(0 {ripple} 10meg)
vref     vrefsrc 0    pwl(0 {vref*(1-start)} 100n {vref}) ac 1
rref     vrefsrc vrefpin  1k
vrange   rangesrc 0   pwl(0 {vdd*(1-start)*(1-toggle)} 100n {vdd*(1-toggle)} 200n {vdd*(1-toggle)}
+                         200.1n {vdd} 800n {vdd} 800.1n {vdd*(1-toggle)})
rrange   rangesrc range  1k

* ==============================================================================
* Rail path
* ==============================================================================
xbias  vdd vrefpin range vdd 0 tap g fg 0  orma_bias
xfol   vdd fg g tap rail 0           orma_follower

* switching stage equivalent
rload  rail 0  700
cload  rail 0  150f

.save v(rail) v(fg) v(vrefpin) i(vref) v(xbias.foot)

.control
set num_threads=1

* ------------------------------------------------------------------------------
* High range: levels, gate time constant, supply ripple
* ------------------------------------------------------------------------------
alterparam toggle=0
alterparam ripple=0.02
reset
op
let width_ratio  = @n.xfol.xmf.nsg13_lv_nmos[w]/@n.xfol.xmr.nsg13_lv_nmos[w]
let rail_high_v  = v(rail)
let ir_high_ua   = 1e6*@n.xfol.xmr.nsg13_lv_nmos[ids]
let iref_high_ua = -1e6*i(vref)
let dens_high    = 100*(width_ratio*ir_high_ua*1e-6/@n.xfol.xmf.nsg13_lv_nmos[ids] - 1)
set rail_high_v  = "$&rail_high_v"
set ir_high_ua   = "$&ir_high_ua"
set iref_high_ua = "$&iref_high_ua"
set dens_high    = "$&dens_high"

* gate time constant from device figures, (RF + 1/gm + Rtap)(CF + Cgd + Cgb)
let res_bias = @n.xbias.xrf.nr1[r_dc] + 1/@n.xfol.xmr.nsg13_lv_nmos[gm]
let res_tap  = 1/(1/(@n.xbias.xrmid.nr1[r_dc] + @n.xbias.xrbot.nr1[r_dc]) + 1/(@n.xbias.xrtop.nr1[r_dc] + 1k))
let res_tap  = res_tap + 1/@n.xbias.xswh.nsg13_lv_nmos[gds]
let cap_gate = @c.xbias.xcf.c1[capacitance] + @n.xfol.xmf.nsg13_lv_nmos[cgd] + @n.xfol.xmf.nsg13_lv_nmos[cgdol] + @n.xfol.xmf.nsg13_lv_nmos[cgb]
let tau      = 1e9*(res_bias + res_tap)*cap_gate
set tau_high_ns = "$&tau"

* measured gate pole, VREF to FG
ac dec 50 100k 1g
let gain = abs(v(fg)/v(vrefpin))
let edge = gain[0]/sqrt(2)
meas ac f3 when gain=edge fall=1
let pole = 1e9/(2*pi*f3)
set pole_high_ns = "$&pole"

* 20 mV at 10 MHz on VDD
tran 0.2n 600n
meas tran ripple_max max v(rail) from=300n to=600n
meas tran ripple_min min v(rail) from=300n to=600n
let ripple = 1000*(ripple_max - ripple_min)/2
set ripple_mv = "$&ripple"

* ------------------------------------------------------------------------------
* Low range, then RANGE up at 200 ns and down at 800 ns
* ------------------------------------------------------------------------------
alterparam toggle=1
alterparam ripple=0
reset
op
let width_ratio = @n.xfol.xmf.nsg13_lv_nmos[w]/@n.xfol.xmr.nsg13_lv_nmos[w]
let rail_low_v  = v(rail)
let ir_low_ua   = 1e6*@n.xfol.xmr.nsg13_lv_nmos[ids]
let iref_low_ua = -1e6*i(vref)
let dens_low    = 100*(width_ratio*ir_low_ua*1e-6/@n.xfol.xmf.nsg13_lv_nmos[ids] - 1)
let track_mv    = 1000*v(xbias.foot)
set track_mv    = "$&track_mv"
set rail_low_v  = "$&rail_low_v"
set ir_low_ua   = "$&ir_low_ua"
set iref_low_ua = "$&iref_low_ua"
set dens_low    = "$&dens_low"

let res_bias = @n.xbias.xrf.nr1[r_dc] + 1/@n.xfol.xmr.nsg13_lv_nmos[gm]
let res_tap  = 1/(1/@n.xbias.xrbot.nr1[r_dc] + 1/(@n.xbias.xrtop.nr1[r_dc] + @n.xbias.xrmid.nr1[r_dc] + 1k))
let res_tap  = res_tap + 1/@n.xbias.xswl.nsg13_lv_nmos[gds]
let cap_gate = @c.xbias.xcf.c1[capacitance] + @n.xfol.xmf.nsg13_lv_nmos[cgd] + @n.xfol.xmf.nsg13_lv_nmos[cgdol] + @n.xfol.xmf.nsg13_lv_nmos[cgb]
let tau      = 1e9*(res_bias + res_tap)*cap_gate
let slew     = ir_low_ua*1e-12/cap_gate
set tau_low_ns = "$&tau"
set slew_v_us  = "$&slew"

ac dec 50 100k 1g
let gain = abs(v(fg)/v(vrefpin))
let edge = gain[0]/sqrt(2)
meas ac f3 when gain=edge fall=1
let pole = 1e9/(2*pi*f3)
set pole_low_ns = "$&pole"

* last time outside the band, so a rail that never leaves it reads negative
tran 0.2n 1400n
let outside_up   = (abs(v(rail) - $rail_high_v) gt 0.04) * (time gt 200n) * (time lt 800n)
let outside_down = (abs(v(rail) - $rail_low_v) gt 0.014) * (time gt 800n)
let up   = 1e9*(vecmax(outside_up*time) - 200n)
let down = 1e9*(vecmax(outside_down*time) - 800n)
set up_ns   = "$&up"
set down_ns = "$&down"

* ------------------------------------------------------------------------------
* Start-up in the high range from zero, no .ic
* ------------------------------------------------------------------------------
alterparam toggle=0
alterparam start=1
reset
tran 0.2n 1500n
let outside_start = abs(v(rail) - $rail_high_v) gt 0.04
let settle = 1e9*vecmax(outside_start*time)
set startup_ns = "$&settle"

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let iref    = max($iref_high_ua, $iref_low_ua)
let tau     = max($tau_high_ns, $tau_low_ns)
let pole    = max($pole_high_ns, $pole_low_ns)
let density = $dens_high
if abs($dens_low) gt abs($dens_high)
  let density = $dens_low
end

echo "rail_high_v = $rail_high_v"
echo "rail_low_v = $rail_low_v"
echo "ir_high_ua = $ir_high_ua"
echo "ir_low_ua = $ir_low_ua"
echo "iref_ua = $&iref"
echo "tau_ns = $&tau"
echo "tau_high_ns = $tau_high_ns"
echo "tau_low_ns = $tau_low_ns"
echo "tau_pole_ns = $&pole"
echo "slew_v_us = $slew_v_us"
echo "up_ns = $up_ns"
echo "down_ns = $down_ns"
echo "ripple_mv = $ripple_mv"
echo "density_err_pct = $&density"
echo "density_high_pct = $dens_high"
echo "density_low_pct = $dens_low"
echo "startup_ns = $startup_ns"
echo "track_mv = $track_mv"
.endc
.end
