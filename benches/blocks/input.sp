ORMA pre-driver input stage testbench
* ------------------------------------------------------------------------------
* input.sp : gate drive at the smallest carrier
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.6 fc=2.480e9

* models and corner parameters come from the signoff header
.include ../../circuits/orma_filter.spice
.include ../../circuits/orma_predriver.spice
.include ../../circuits/orma_switch.spice
.include ../../circuits/orma_match.spice

* ==============================================================================
* Stimulus and load
* ==============================================================================
.param amplitude = 0.2
.param vrail     = 0.36
.param vforce    = {vdd-0.03}
.param rforce    = 1m

vsupply  vdd    0    {vdd}
vcarrier src    0    dc 0 sin(0 {amplitude} {fc})
rsource  src    rfin 50

.csparam fcarrier={fc}

* VDDD is held by vforce through rforce to find its loaded level, then released
* (rforce open) and started from .ic at that level.
* Each run skips its first 6 ns, while the coupled driver gates settle.
vforce   force  0    {vforce}
rforce   force  vddd {rforce}
.ic v(vddd)={vforce}

xfilt    vdd vddd vdd 0 0       orma_filter
xpre     vddd rfin gh gl 0      orma_predriver
vrail    rail   0    {vrail}
xsw      rail gh gl sw 0        orma_switch
xmatch   sw ant 0               orma_match
rant     ant    0    50

.control
set num_threads=1
save v(vdd) v(vddd) v(gh) v(gl) i(vsupply) i(vforce)

* ==============================================================================
* Loaded VDDD
* ==============================================================================
tran 2p 12n
meas tran vdd_avg  avg v(vdd)     from=6n to=12n
meas tran vddd_avg avg v(vddd)    from=6n to=12n
meas tran i_supply avg i(vsupply) from=6n to=12n
meas tran i_force  avg i(vforce)  from=6n to=12n
let r_d   = (vdd_avg - vddd_avg)/(-i_supply)
let level = vdd_avg - (-i_supply - i_force)*r_d
alterparam vforce = $&level
alterparam rforce = 1e12
reset
save v(vdd) v(vddd) v(gh) v(gl) v(ant)

* ==============================================================================
* Free run
* ==============================================================================
tran 2p 12n
meas tran vddd_avg avg v(vddd) from=6n to=12n
let vmid = vddd_avg/2
meas tran t_ghr when v(gh)=$&vmid rise=1 td=8n
meas tran t_ghf when v(gh)=$&vmid fall=1 td=$&t_ghr
meas tran t_ghn when v(gh)=$&vmid rise=1 td=$&t_ghf
meas tran t_glr when v(gl)=$&vmid rise=1 td=8n
meas tran t_glf when v(gl)=$&vmid fall=1 td=$&t_glr
meas tran t_gln when v(gl)=$&vmid rise=1 td=$&t_glf

* GH's top against VDDD, which sets MH's drive at the slow corners
meas tran gh_max max v(gh) from=8n to=12n
let gh_short = vddd_avg - gh_max

* output power into the antenna with the rail held, over whole periods
let period = 1/fcarrier
let t_c    = 12n - 14*period
let omega  = 2*pi*fcarrier
let ant_c  = v(ant)*cos(omega*time)
let ant_s  = v(ant)*sin(omega*time)
meas tran p_c integ ant_c from=$&t_c to=12n
meas tran p_s integ ant_s from=$&t_c to=12n
let ant_amp = 2*sqrt(p_c^2 + p_s^2)/(14*period)
let pout    = 10*log10(ant_amp^2/2/50/1m)

* levels in the middle of each half cycle
let t_gh_hi = (t_ghr + t_ghf)/2
let t_gh_lo = (t_ghf + t_ghn)/2
let t_gl_hi = (t_glr + t_glf)/2
let t_gl_lo = (t_glf + t_gln)/2
meas tran gh_hi find v(gh) at=$&t_gh_hi
meas tran gh_lo find v(gh) at=$&t_gh_lo
meas tran gl_hi find v(gl) at=$&t_gl_hi
meas tran gl_lo find v(gl) at=$&t_gl_lo

* ==============================================================================
* Figures
* ==============================================================================
let swing_gh_v  = gh_hi - gh_lo
let swing_gl_v  = gl_hi - gl_lo
let duty_gh_pct = (t_ghf - t_ghr)/(t_ghn - t_ghr)*100
let duty_gl_pct = (t_glf - t_glr)/(t_gln - t_glr)*100
echo "vddd_v = $&vddd_avg"
echo "swing_gh_v = $&swing_gh_v"
echo "swing_gl_v = $&swing_gl_v"
echo "duty_gh_pct = $&duty_gh_pct"
echo "duty_gl_pct = $&duty_gl_pct"
let gh_short_mv = gh_short*1e3
echo "gh_short_mv = $&gh_short_mv"
echo "pout_dbm = $&pout"
.endc

.end
