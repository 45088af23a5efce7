ORMA pre-driver block testbench
* ------------------------------------------------------------------------------
* predriver.sp : pre-driver timing, supply sensitivity and VDDD filter
* ------------------------------------------------------------------------------

.param vdd=1.2 vref=0.6 fc=2.441e9

* models and corner parameters come from the signoff header
.include ../../circuits/orma_filter.spice
.include ../../circuits/orma_predriver.spice
.include ../../circuits/orma_switch.spice
.include ../../circuits/orma_match.spice

* ==============================================================================
* Stimulus and load
* ==============================================================================
.param amplitude = 0.4
.param vrail     = 0.36
.param fripple   = 10e6
.param ripple    = 0
.param vforce    = {vdd-0.03}
.param rforce    = 1m

* The ripple starts at its positive peak, so the filtered VDDD starts close to
* its steady-state phase and the RD CD transient stays small.
vsupply  vdd    0    dc {vdd} sin({vdd} {ripple} {fripple} 0 0 90)
vcarrier src    0    dc 0 sin(0 {amplitude} {fc})
rsource  src    rfin 50

* VDDD is held by vforce through rforce for the static runs and released
* (rforce open) for the filter run.
vforce   force  0    {vforce}
rforce   force  vddd {rforce}
.ic v(vddd)={vforce}

.csparam fcarrier={fc}
.csparam carrier_level={amplitude}
.csparam fripple={fripple}

xfilt    vdd vddd vdd 0 0       orma_filter
xpre     vddd rfin gh gl 0      orma_predriver

* One 10 um square finger of CD, 10 mV across its channel, gives the channel's
* conductance per square at the loaded VDDD.
vcps     cps    0    {vforce}
vcpd     cpd    0    {vforce-0.01}
xcdprobe cps 0 cpd cps  sg13_lv_pmos  w=10u l=10u
vrail    rail   0    {vrail}
xsw      rail gh gl sw 0        orma_switch
xmatch   sw ant 0               orma_match
rant     ant    0    50

.control
set num_threads=1

* ==============================================================================
* Static runs
* ==============================================================================
* The load current is the supply's current plus the forcing source's, and RD
* follows from its own current, so the loaded VDDD needs no resistor corner.
* Run 1 finds the loaded level, run 2 measures at it and run 3 at 50 mV below.
* Each run skips its first 6 ns, while the coupled driver gates settle. A reset
* drops the list of saved vectors, so each run names its own.
let period = 1/fcarrier
set period = "$&period"
let step_v = 0.05
set step_v = "$&step_v"

* run 1, near the loaded level
save v(vdd) v(vddd) i(vsupply) i(vforce)
tran 2p 12n
meas tran vdd_avg  avg v(vdd)     from=6n to=12n
meas tran vddd_avg avg v(vddd)    from=6n to=12n
meas tran i_supply avg i(vsupply) from=6n to=12n
meas tran i_force  avg i(vforce)  from=6n to=12n
let r_d   = (vdd_avg - vddd_avg)/(-i_supply)
let level = vdd_avg - (-i_supply - i_force)*r_d
alterparam vforce = $&level
reset

* run 2, at the loaded level
save v(src) v(vdd) v(vddd) v(gh) v(gl) v(ant) v(xpre.bn) v(xpre.bp) i(vsupply) i(vforce) i(vcpd)
save @n.xsw.xmh.nsg13_lv_nmos[ids] @n.xsw.xml.nsg13_lv_nmos[ids]
tran 2p 12n
meas tran vdd_avg  avg v(vdd)     from=6n to=12n
meas tran vddd_avg avg v(vddd)    from=6n to=12n
meas tran i_supply avg i(vsupply) from=6n to=12n
meas tran i_force  avg i(vforce)  from=6n to=12n
let i_load = -i_supply - i_force
let r_d    = (vdd_avg - vddd_avg)/(-i_supply)
let drop   = i_load*r_d
let power  = vdd_avg*i_load
set loaded = "$&vddd_avg"
set drop   = "$&drop"
set power  = "$&power"
set r_d    = "$&r_d"

* distributed channel resistance of CD, L/(12 W mu Cox Vov), both devices
meas tran i_probe avg i(vcpd) from=6n to=12n
let per_square = abs(i_probe)/0.01
let cd_width   = @n.xfilt.xcd.nsg13_lv_pmos[w]
let cd_length  = @n.xfilt.xcd.nsg13_lv_pmos[l]
let r_channel  = cd_length/cd_width/(12*per_square)
set r_channel  = "$&r_channel"

* GH is in phase with the carrier, so each GH edge is timed from the source's
* zero crossing of the same sense.
let vmid = vddd_avg/2
meas tran t_src_r when v(src)=0 rise=1 td=8n
meas tran t_src_f when v(src)=0 fall=1 td=8n
meas tran t_gh_r  when v(gh)=$&vmid rise=1 td=$&t_src_r
meas tran t_gh_f  when v(gh)=$&vmid fall=1 td=$&t_src_f
let delay_r = t_gh_r - t_src_r
let delay_f = t_gh_f - t_src_f
set delay_r = "$&delay_r"
set delay_f = "$&delay_f"

meas tran t_ghr when v(gh)=$&vmid rise=1 td=8n
meas tran t_ghf when v(gh)=$&vmid fall=1 td=$&t_ghr
meas tran t_ghn when v(gh)=$&vmid rise=1 td=$&t_ghf
meas tran t_glr when v(gl)=$&vmid rise=1 td=8n
meas tran t_glf when v(gl)=$&vmid fall=1 td=$&t_glr
meas tran t_gln when v(gl)=$&vmid rise=1 td=$&t_glf
let duty_gh = (t_ghf - t_ghr)/(t_ghn - t_ghr)*100
let duty_gl = (t_glf - t_glr)/(t_gln - t_glr)*100
set duty_gh = "$&duty_gh"
set duty_gl = "$&duty_gl"

* 80 to 20 % edges of the switch gates
let v_hi = 0.8*vddd_avg
let v_lo = 0.2*vddd_avg
meas tran t_gh_fa when v(gh)=$&v_hi fall=1 td=8n
meas tran t_gh_fb when v(gh)=$&v_lo fall=1 td=$&t_gh_fa
meas tran t_gh_ra when v(gh)=$&v_lo rise=1 td=8n
meas tran t_gh_rb when v(gh)=$&v_hi rise=1 td=$&t_gh_ra
meas tran t_gl_fa when v(gl)=$&v_hi fall=1 td=8n
meas tran t_gl_fb when v(gl)=$&v_lo fall=1 td=$&t_gl_fa
meas tran t_gl_ra when v(gl)=$&v_lo rise=1 td=8n
meas tran t_gl_rb when v(gl)=$&v_hi rise=1 td=$&t_gl_ra
let gh_fall = t_gh_fb - t_gh_fa
let gh_rise = t_gh_rb - t_gh_ra
let gl_fall = t_gl_fb - t_gl_fa
let gl_rise = t_gl_rb - t_gl_ra
set gh_fall = "$&gh_fall"
set gh_rise = "$&gh_rise"
set gl_fall = "$&gl_fall"
set gl_rise = "$&gl_rise"
meas tran gh_max max v(gh) from=8n to=12n
let gh_short = vddd_avg - gh_max
set gh_short = "$&gh_short"

* Overlap and gap of the switch channels over four carrier periods. MH carries
* current from RAIL to SW and ML from SW to VSS when both conduct. A channel
* counts as conducting above 20 uA, about 2 % of what it carries in its own half
* period. The gap also counts any instant where SW's ringing stops the load
* current in a channel that is fully on.
let t_a    = 8n
let t_b    = t_a + 4*period
let i_on   = 20u
let i_mh   = @n.xsw.xmh.nsg13_lv_nmos[ids]
let i_ml   = @n.xsw.xml.nsg13_lv_nmos[ids]
let both   = (i_mh gt i_on)*(i_ml gt i_on)
let none   = (abs(i_mh) lt i_on)*(abs(i_ml) lt i_on)
let i_both = both*(i_mh + i_ml - abs(i_mh - i_ml))/2
meas tran t_both integ both   from=$&t_a to=$&t_b
meas tran t_none integ none   from=$&t_a to=$&t_b
meas tran q_both integ i_both from=$&t_a to=$&t_b
let overlap_ps = t_both/4*1e12
let gap_ps     = t_none/4*1e12
let overlap_fc = q_both/4*1e15
set overlap_ps = "$&overlap_ps"
set gap_ps     = "$&gap_ps"
set overlap_fc = "$&overlap_fc"

* carrier on the replica nodes
meas tran bn_pp pp v(xpre.bn) from=$&t_a to=$&t_b
meas tran bp_pp pp v(xpre.bp) from=$&t_a to=$&t_b
set bn_pp = "$&bn_pp"
set bp_pp = "$&bp_pp"

* output power into the antenna with the rail held, over whole periods
let t_c   = 12n - 14*period
let omega = 2*pi*fcarrier
let ant_c = v(ant)*cos(omega*time)
let ant_s = v(ant)*sin(omega*time)
meas tran p_c integ ant_c from=$&t_c to=12n
meas tran p_s integ ant_s from=$&t_c to=12n
let ant_amp = 2*sqrt(p_c^2 + p_s^2)/(14*period)
let pout    = 10*log10(ant_amp^2/2/50/1m)
set pout    = "$&pout"

let level = vddd_avg - step_v
alterparam vforce = $&level
reset

* run 3, 50 mV below
save v(src) v(vddd) v(gh)
tran 2p 12n
meas tran vddd_avg avg v(vddd) from=6n to=12n
let vmid = vddd_avg/2
meas tran t_src_r when v(src)=0 rise=1 td=8n
meas tran t_src_f when v(src)=0 fall=1 td=8n
meas tran t_gh_r  when v(gh)=$&vmid rise=1 td=$&t_src_r
meas tran t_gh_f  when v(gh)=$&vmid fall=1 td=$&t_src_f

* a change near a whole period is the same edge one carrier cycle later
let change_r = $delay_r - (t_gh_r - t_src_r)
let change_f = $delay_f - (t_gh_f - t_src_f)
let change_r = change_r - $period*(change_r > $period/2) + $period*(change_r < -$period/2)
let change_f = change_f - $period*(change_f > $period/2) + $period*(change_f < -$period/2)
let s_raw = (change_r + change_f)/2/$step_v
set s_raw = "$&s_raw"

* ==============================================================================
* Idle run
* ==============================================================================
* Carrier absent, VDDD held at its loaded level.
alterparam vforce = $loaded
alterparam amplitude = 0
reset
save v(vdd) v(vddd) i(vsupply) i(vforce)
tran 2p 4n
meas tran i_supply avg i(vsupply) from=2n to=4n
meas tran i_force  avg i(vforce)  from=2n to=4n
let i_idle = -i_supply - i_force
set i_idle = "$&i_idle"

* ==============================================================================
* Filter run
* ==============================================================================
* 20 mV at 10 MHz on VDD with the pre-driver switching and VDDD released from
* .ic at its loaded level. The 10 MHz component of each supply is taken over two
* ripple periods, after the slow drift of VDDD is removed.
alterparam amplitude = $&carrier_level
alterparam rforce = 1e12
alterparam ripple = 0.02
reset
let t_one   = 30n
let t_two   = t_one + 1/fripple
let t_three = t_one + 2/fripple
set t_one   = "$&t_one"
set t_two   = "$&t_two"
set t_three = "$&t_three"
save v(vdd) v(vddd)
tran 4p $t_three
meas tran m_one avg v(vddd) from=$t_one to=$t_two
meas tran m_two avg v(vddd) from=$t_two to=$t_three
let drift   = (m_two - m_one)/($t_two - $t_one)
let centre  = ($t_one + $t_three)/2
let omega   = 2*pi/($t_two - $t_one)
let vddd_ac = v(vddd) - drift*(time - centre)
let vddd_c  = vddd_ac*cos(omega*time)
let vddd_s  = vddd_ac*sin(omega*time)
let vdd_c   = v(vdd)*cos(omega*time)
let vdd_s   = v(vdd)*sin(omega*time)
meas tran a_c integ vddd_c from=$t_one to=$t_three
meas tran a_s integ vddd_s from=$t_one to=$t_three
meas tran b_c integ vdd_c  from=$t_one to=$t_three
meas tran b_s integ vdd_s  from=$t_one to=$t_three
let gain = sqrt(a_c^2 + a_s^2)/sqrt(b_c^2 + b_s^2)

* ==============================================================================
* Figures
* ==============================================================================
* The filter is a first-order RD CD section, so its gain at 1 MHz follows from
* the 10 MHz reactance. The 1 MHz sideband is the PM term alone,
* pi fc S V, for 20 mV peak on VDD.
let vddd_drop_mv       = $drop*1e3
let p_predriver_mw     = $power*1e3
let i_idle_ma          = $i_idle*1e3
let duty_gh_pct        = $duty_gh
let duty_gl_pct        = $duty_gl
let overlap_ps         = $overlap_ps
let overlap_fc         = $overlap_fc
let gap_ps             = $gap_ps
let gh_fall_ps         = $gh_fall*1e12
let gh_rise_ps         = $gh_rise*1e12
let gl_fall_ps         = $gl_fall*1e12
let gl_rise_ps         = $gl_rise*1e12
let gh_short_mv        = $gh_short*1e3
let bn_pp_mv           = $bn_pp*1e3
let bp_pp_mv           = $bp_pp*1e3
let pout_dbm           = $pout
let delay_ps           = ($delay_r + $delay_f)/2*1e12
let s_raw_ps_per_v     = $s_raw*1e12
let filter_db          = -20*log10(gain)
let s_ps_per_v         = abs($s_raw)*gain*1e12
let cd_reactance_ohm   = $r_d/sqrt(1/gain^2 - 1)
let cd_channel_ohm     = $r_channel
let cd_channel_pct     = 100*$r_channel/cd_reactance_ohm
let x_1mhz             = 10*cd_reactance_ohm
let gain_1mhz          = x_1mhz/sqrt(x_1mhz^2 + $r_d^2)
let pm_1mhz_dbc        = 20*log10(pi*fcarrier*abs($s_raw)*0.02*gain_1mhz)
echo "vddd_v = $loaded"
echo "vddd_drop_mv = $&vddd_drop_mv"
echo "p_predriver_mw = $&p_predriver_mw"
echo "i_idle_ma = $&i_idle_ma"
echo "duty_gh_pct = $&duty_gh_pct"
echo "duty_gl_pct = $&duty_gl_pct"
echo "overlap_ps = $&overlap_ps"
echo "overlap_fc = $&overlap_fc"
echo "gap_ps = $&gap_ps"
echo "gh_fall_ps = $&gh_fall_ps"
echo "gh_rise_ps = $&gh_rise_ps"
echo "gl_fall_ps = $&gl_fall_ps"
echo "gl_rise_ps = $&gl_rise_ps"
echo "gh_short_mv = $&gh_short_mv"
echo "bn_pp_mv = $&bn_pp_mv"
echo "bp_pp_mv = $&bp_pp_mv"
echo "pout_dbm = $&pout_dbm"
echo "delay_ps = $&delay_ps"
echo "s_raw_ps_per_v = $&s_raw_ps_per_v"
echo "filter_db = $&filter_db"
echo "s_ps_per_v = $&s_ps_per_v"
echo "pm_1mhz_dbc = $&pm_1mhz_dbc"
echo "cd_reactance_ohm = $&cd_reactance_ohm"
echo "cd_channel_ohm = $&cd_channel_ohm"
echo "cd_channel_pct = $&cd_channel_pct"
.endc

.end
