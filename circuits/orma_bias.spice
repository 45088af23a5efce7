* ------------------------------------------------------------------------------
* orma_bias.spice : rail reference, tap select and replica current
* ------------------------------------------------------------------------------

.subckt orma_bias vdd vref range en enb tap g fg vss

* ==============================================================================
* Reference divider
* ==============================================================================
* tap_high and tap_low are the divider voltages at tt, not the rail. They were
* set with the power bench on the extracted core so that the output power is
* centred in its window over the four corners. The rail sits near the tap in
* the high range and about 20 mV above it in the low range at tt, because MF
* works at a Vds of VDD less the rail while MR works at its own Vgs. To
* retune, move a target by the rail error wanted; the total length, and so
* the current from VREF, stays put.
*
* XTRACK closes the divider's foot. It is an NMOS in triode with its gate at
* VREF, so its on-resistance rises with slow devices and heat, and both taps
* rise where the switches are weak and the stage gives the least power. Its
* gate sees no supply ripple. track_drop is its drop at tt: 34.7 mV at tt,
* 43.7 mV at ss_hot, 34.7 mV at ss_cold and 29.5 mV at ff_cold (rail bench).
.param tap_high   = 0.377
.param tap_low    = 0.108                                ; low range centred on -19 dBm, above the -20 dBm floor
.param div_total  = 138u                                 ; 35.5 kohm, 17.1 uA from VREF at tt, 19.0 uA at ff_cold
.param div_pin    = 0.584                                ; VREF pin behind the 1 kohm source
.param track_drop = 0.034                                ; XTRACK's share of the bottom leg at tt
.param len_track  = {div_total*track_drop/div_pin}
.param len_bot    = {div_total*(tap_low-track_drop)/div_pin}
.param len_mid    = {div_total*(tap_high-tap_low)/div_pin}
.param len_top    = {div_total-len_track-len_bot-len_mid}

xrtop   vref  high  vss  rppd  w=1u l={len_top}                 ; lengths from div_total and the taps
xrmid   high  low   vss  rppd  w=1u l={len_mid}                 ; as xrtop
xrbot   low   foot  vss  rppd  w=1u l={len_bot}                 ; as xrtop
xtrack  foot  trackg vss  vss  sg13_lv_nmos  w=4u  l=1u       ; 2.0 kohm at tt; the low overdrive from VREF makes it follow the process

* foot switch
* XTRACK's gate is switched, not its drain, so nothing is added in series with
* the divider and the gate still sees VREF and no supply ripple.
xtgn    vref  en   trackg  vss  sg13_lv_nmos  w=1u  l=0.13u   ; passes VREF to XTRACK's gate
xtgp    vref  enb   trackg  vdd  sg13_lv_pmos  w=1u  l=0.13u   ; as xtgn
xtgoff  trackg enb  vss     vss  sg13_lv_nmos  w=1u  l=0.13u   ; opens the divider in standby

* ==============================================================================
* RANGE buffer and tap switches
* ==============================================================================
xbn1    rangeb  range   vss  vss  sg13_lv_nmos  w=1u  l=0.13u   ; static control, minimum drive
xbp1    rangeb  range   vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u   ; twice the NMOS for a mid-rail threshold
xbn2    select  rangeb  vss  vss  sg13_lv_nmos  w=1u  l=0.13u   ; drives two small switch gates
xbp2    select  rangeb  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u   ; as xbp1

* The high switch is kept small because its gate sits at VDD and couples
* supply ripple into the tap.
xswh    high  select  tap  vss  sg13_lv_nmos  w=4u  l=0.13u   ; 680 ohm at ss_cold, ron table, vs 0.3 V, vgs 0.78 V
xswl    low   rangeb  tap  vss  sg13_lv_nmos  w=4u  l=0.13u   ; 280 ohm at ss_cold, ron table, vs 0.11 V, vgs 0.98 V

* ==============================================================================
* Replica current IR
* ==============================================================================
* MS runs at MR's density at half of IR, so its source sits at the tap voltage
* and IR/2 is V(tap)/RS. IR therefore follows RANGE in step with the follower's
* current, and RS is 20 times the rail load (700 ohm beside the bleeder). The
* loop through MS is positive feedback with a gain of 1/(1 + gm RS), about 0.2
* at the high tap and 0.4 at the low tap. The sense and sink branches carry
* half of IR to save 56 uW at tt. Their fingers match MR's and xn1's, so the
* rails and IR moved by under 1 mV and 1 % against equal branches (rail bench).
xms     pgate  g      sense   vss  sg13_lv_nmos  w=5u   l=1u        ; MR's density at IR/2, 5 um fingers as MR
xrs     sense  vss    vss     rppd               w=1u   l=52.5u     ; 13.6 kohm, 23 uA at 0.32 V

* source into G
xp0     pgate  pgate  vdd     vdd  sg13_lv_pmos  w=24u  l=1u ng=4   ; 1 uA/um, Vsd(sat) 0.15 V against 0.28 V free at ss_cold
xp1     g      pgate  vdd     vdd  sg13_lv_pmos  w=48u  l=1u ng=8   ; twice xp0, IR into G
xp2     sink   pgate  vdd     vdd  sg13_lv_pmos  w=24u  l=1u ng=4   ; copy of xp0, IR/2 for the sink

* matched sink out of TAP
* XNC holds the drain of XN0 at the tap voltage, so XN0 and XN1 see the same
* Vds and the mismatch left to the divider stays small.
xnc     sink   g      mirror  vss  sg13_lv_nmos  w=5u   l=1u        ; MR density, source at the tap voltage
xn0     mirror sink   vss     vss  sg13_lv_nmos  w=4u   l=4u        ; 16 um2, Vgs 0.5 to 0.6 V keeps XNC saturated at the high tap
xn1     tap    sink   vss     vss  sg13_lv_nmos  w=8u   l=4u  ng=2  ; twice xn0, sinks IR out of TAP

* start-up
* With no current G rests near the tap and MS stays off. KICK turns the mirror
* on until G passes the NMOS threshold, then falls to a few mV.
xkn     kick   g      vss     vss  sg13_lv_nmos  w=2u     l=0.5u    ; pulls KICK low once G passes the threshold
xkp     kick   enb    vdd     vdd  sg13_lv_pmos  w=0.15u  l=20u     ; tens of nA pull-up, off in standby
xkick   pgate  kick   vss     vss  sg13_lv_nmos  w=0.5u   l=1u      ; weak, only starts the mirror

* standby
* The mirror and the kick are held off and FG is pulled to VSS. On wake-up the
* kick starts the mirror exactly as at power-up.
xpoff   pgate  en    vdd     vdd  sg13_lv_pmos  w=1u     l=0.13u   ; IR source off
xsoff   sink   enb    vss     vss  sg13_lv_nmos  w=1u     l=0.13u   ; IR sink off
xkoff   kick   enb    vss     vss  sg13_lv_nmos  w=0.5u   l=0.13u   ; kick off
xfoff   fg     enb    vss     vss  sg13_lv_nmos  w=1u     l=0.13u   ; 2 ns with CF, MF off before VDDD falls

* ==============================================================================
* Gate filter
* ==============================================================================
xrf     g      fg     vss     rppd               w=1u   l=3u        ; 0.84 kohm, small beside 1/gm of MR (2 to 5 kohm) and the tap (6 to 10 kohm)
xcf     fg     vss    cap_cmim                   w=31u  l=31u       ; 1.44 pF, over 20 times Cgd of MF, 19 ns formula time constant at tt (rail bench)
.ends orma_bias
