ORMA switch and match, block bench
* ------------------------------------------------------------------------------
* switch.sp : on-resistance, node capacitance, match and stage power
* ------------------------------------------------------------------------------

.include ../../circuits/orma_switch.spice
.include ../../circuits/orma_match.spice

.param vdd=1.2 vref=0.6 fc=2.441e9
* rails for -10 dBm and -20 dBm at tt with the bench drives below
.param rail_high=0.321 rail_low=0.088
.param rail_limit={1.12*rail_high}
.param vgate={vdd-0.04}
.param tper={1/fc} tedge=30p tgap=20p rdrive=10
.param width={tper/2-tedge-tgap}

.csparam carrier={fc}
.csparam period={tper}
.csparam gate_level={vgate}

* ==============================================================================
* On-resistance, 20 mV across each switch
* ==============================================================================
* MH has its source at the rail's high limit. ML is measured with its source at
* VSS, where it conducts, since at the rail it would be read in saturation.

vrhd  rh_d   0  {rail_limit+0.02}
vrhs  rh_s   0  {rail_limit}
vrhg  rh_g   0  {vgate}
xrh   rh_d rh_g 0 rh_s 0  orma_switch

vrls  rl_s   0  0.02
vrlg  rl_g   0  {vgate}
xrl   rl_s 0 rl_g rl_s 0  orma_switch

* ==============================================================================
* Switch-node capacitance, MH on, ML on and both off
* ==============================================================================

vchr  ch_rail  0  {rail_high}
vchs  ch_sw    0  dc {rail_high} ac 1
vchg  ch_gs    0  {vgate}
rchh  ch_gs  ch_gh  {rdrive}
rchl  ch_gl  0      {rdrive}
xch   ch_rail ch_gh ch_gl ch_sw 0  orma_switch

vclr  cl_rail  0  {rail_high}
vcls  cl_sw    0  dc 0 ac 1
vclg  cl_gs    0  {vgate}
rclh  cl_gh  0      {rdrive}
rcll  cl_gs  cl_gl  {rdrive}
xcl   cl_rail cl_gh cl_gl cl_sw 0  orma_switch

vcor  co_rail  0  {rail_high}
vcos  co_sw    0  dc {rail_high/2} ac 1
rcoh  co_gh  0      {rdrive}
rcol  co_gl  0      {rdrive}
xco   co_rail co_gh co_gl co_sw 0  orma_switch

* ==============================================================================
* Match driven from an ideal source, 50 ohm antenna
* ==============================================================================

vz    z_sw   0  dc 0 ac 1
xz    z_sw z_ant 0  orma_match
rz    z_ant  0  50

* ==============================================================================
* Stage at the high and the low rail
* ==============================================================================
* Bench gate drives with 30 ps edges and 20 ps of non-overlap between the 50%
* points. H2 at the load follows the non-overlap closely, because SW floats
* while both gates are low and MH's gate kicks it.

vthh  th_ghs  0  pulse(0 {vgate} {tper/2} {tedge} {tedge} {width} {tper})
vthl  th_gls  0  pulse(0 {vgate} 0        {tedge} {tedge} {width} {tper})
vtlh  tl_ghs  0  pulse(0 {vgate} {tper/2} {tedge} {tedge} {width} {tper})
vtll  tl_gls  0  pulse(0 {vgate} 0        {tedge} {tedge} {width} {tper})

vth   th_rail  0  {rail_high}
rthh  th_ghs  th_gh  {rdrive}
rthl  th_gls  th_gl  {rdrive}
xth   th_rail th_gh th_gl th_sw 0  orma_switch
xtm   th_sw th_ant 0  orma_match
rth   th_ant  0  50

vtl   tl_rail  0  {rail_low}
rtlh  tl_ghs  tl_gh  {rdrive}
rtll  tl_gls  tl_gl  {rdrive}
xtl   tl_rail tl_gh tl_gl tl_sw 0  orma_switch
xtlm  tl_sw tl_ant 0  orma_match
rtl   tl_ant  0  50

.control
set num_threads=1

* on-resistance
save i(vrhd) i(vrls)
op
let rh_ohm = 0.02/abs(i(vrhd))
let rl_ohm = 0.02/abs(i(vrls))
echo "rh_ohm = $&rh_ohm"
echo "rl_ohm = $&rl_ohm"

* capacitance and match at fc, 2fc and 3fc (csw_ff is the larger switching state)
let fstop = 3*carrier
save i(vchs) i(vcls) i(vcos) i(vz) v(z_ant)
ac lin 3 $&carrier $&fstop
let cap_high = abs(imag(i(vchs)[0]))/(2*pi*frequency[0])*1e15
let cap_low  = abs(imag(i(vcls)[0]))/(2*pi*frequency[0])*1e15
let cap_off  = abs(imag(i(vcos)[0]))/(2*pi*frequency[0])*1e15
let csw_ff = (cap_high + cap_low + abs(cap_high - cap_low))/2
let zin = -1/i(vz)[0]
let zin_ohm = mag(zin)
let zin_deg = 180/pi*ph(zin)
let rej2_db = db(v(z_ant)[0]) - db(v(z_ant)[1])
let rej3_db = db(v(z_ant)[0]) - db(v(z_ant)[2])
echo "csw_high_ff = $&cap_high"
echo "csw_low_ff = $&cap_low"
echo "csw_off_ff = $&cap_off"
echo "csw_ff = $&csw_ff"
echo "zin_ohm = $&zin_ohm"
echo "zin_deg = $&zin_deg"
echo "rej2_db = $&rej2_db"
echo "rej3_db = $&rej3_db"

* output power and harmonics over the last 20 carrier periods
let tstart = 20*period
let tstop  = 40*period
save v(th_ant) v(tl_ant) i(vth) i(vtl) i(vthh) i(vthl)
tran 0.5p $&tstop $&tstart 0.5p
linearize

* Gate power is the charge drawn while each gate rises, times VDDD. The ramp
* sources give that charge back on the falling edge, which a real driver cannot.
let charge = (abs(i(vthh)) - i(vthh) + abs(i(vthl)) - i(vthl))/2
let pgate_high_uw = mean(charge)*gate_level*1e6
let irail_high_ua = -mean(i(vth))*1e6
let irail_low_ua  = -mean(i(vtl))*1e6

* Fourier terms of the load voltage in each range
let phase = 2*pi*carrier*time
let hc1 = mean(v(th_ant)*cos(phase))
let hs1 = mean(v(th_ant)*sin(phase))
let hc2 = mean(v(th_ant)*cos(2*phase))
let hs2 = mean(v(th_ant)*sin(2*phase))
let hc3 = mean(v(th_ant)*cos(3*phase))
let hs3 = mean(v(th_ant)*sin(3*phase))
let lc1 = mean(v(tl_ant)*cos(phase))
let ls1 = mean(v(tl_ant)*sin(phase))
let lc2 = mean(v(tl_ant)*cos(2*phase))
let ls2 = mean(v(tl_ant)*sin(2*phase))
let lc3 = mean(v(tl_ant)*cos(3*phase))
let ls3 = mean(v(tl_ant)*sin(3*phase))

let pout_high_dbm = 10*log10(mean(v(th_ant)^2)/50/1e-3)
let pout_low_dbm  = 10*log10(mean(v(tl_ant)^2)/50/1e-3)
let h2_high_dbc   = 10*log10((hc2^2 + hs2^2)/(hc1^2 + hs1^2))
let h3_high_dbc   = 10*log10((hc3^2 + hs3^2)/(hc1^2 + hs1^2))
let h2_low_dbc    = 10*log10((lc2^2 + ls2^2)/(lc1^2 + ls1^2))
let h3_low_dbc    = 10*log10((lc3^2 + ls3^2)/(lc1^2 + ls1^2))
echo "pout_high_dbm = $&pout_high_dbm"
echo "pout_low_dbm = $&pout_low_dbm"
echo "h2_high_dbc = $&h2_high_dbc"
echo "h3_high_dbc = $&h3_high_dbc"
echo "h2_low_dbc = $&h2_low_dbc"
echo "h3_low_dbc = $&h3_low_dbc"
echo "pgate_high_uw = $&pgate_high_uw"
echo "irail_high_ua = $&irail_high_ua"
echo "irail_low_ua = $&irail_low_ua"
.endc

.end
