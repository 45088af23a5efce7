.. ------------------------------------------------------------------------------
.. design_review.rst : review findings of the ORMA plan and their cover
.. ------------------------------------------------------------------------------

====================
ORMA design review
====================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it
by hand. The table below keeps each finding with its failing case, its
severity, the fix taken and the test or run in this repository that covers it.
DR-1 to DR-11 come from the first review, and R2-1 and R2-2 from a second
reading of the plan and the specification. R3-1 to R3-9 come from a review of
the first cut, which re-ran its benches with extra probes at tt, ss_cold and
ten crossed corners. DR-12 to DR-17 come from a review of the work after the
first cut (the drawn core and the model), made by reading and hand
arithmetic. The M rows record findings of the model's work, made when the
model was set beside transistors. R4-1 to R4-9 come from a review of the
design once every row of the specification was met (netlists, layout
script, a resistance extraction of the same GDS, the kit's antenna deck,
and the Bluetooth and radio-rule limits), and DR-18 to DR-22 from the
review of the plan that followed it. DR-18 to DR-20, R4-6 and R4-9 concern the
off state of orma_en.

Runs named here are ``signoff sim signoff/orma.toml BENCH`` or
``signoff run signoff/orma.toml``. The whole-circuit benches simulate the
extracted core with the schematic orma_filter, orma_bias and orma_match, and
the block benches run on the schematic blocks. The model benches prediction
and model make their own block runs on the same cells as the whole-circuit
benches. The figures quoted in the M rows come from
``signoff sim signoff/orma.toml model`` (or ``prediction``) runs on the
extracted core at 2.480 GHz made while the model was built. The model rows
(prediction_pout_high, prediction_pout_low, model_storage, model_pout and
model_spur) and the fault cm_10x ran in full in the CI run of 2026-12-21
recorded in README section 4.8, where every row was met and every fault
caught.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - AM and PM sidebands added as a root sum of squares. The VDDD filter
       delays the PM path by about 80 degrees at 10 MHz while the rail ripple
       stays near the phase of VDD, so the worse sideband is close to the
       linear sum and is 2 dB worse than planned.
     - serious
     - The spur budget adds AM and PM linearly. The ripple bench measures each
       sideband from the complex envelope and reports the worse. The model
       carries AM and PM as complex phasors and reports both sidebands
       (model.sidebands and model.ripple_sidebands).
     - ripple bench (lsb_dbc, usb_dbc, spur_dbc) and the spur row. The model
       row model_spur on the bench model at every corner and both band edges
       (0.73 dB worst in the CI run). Tests
       ``Ripple.test_quadrature_in_both_orders`` in tests/test_model.py and
       ``Sidebands.test_am_and_pm`` in tests/test_measure.py (AM and PM in
       quadrature give sidebands 9.5 dB apart).
   * - DR-2
     - The pre-driver's delay slope against VDD near 1.0 V at ss_cold is 1.6 to
       2.6 %/%, so a 14 dB filter leaves 66 to 104 ps/V and a spur of -34 to
       -39 dBc.
     - serious
     - S after the filter is held at 30 ps/V at every corner. Every driver
       stage has its NMOS and PMOS gates coupled from the stage before and
       biased apart, so its delay barely moves with VDDD. The raw slope reads
       -28 to -69 ps/V at the four corners, and S after RD and CD reads 6.2 to
       12.9 ps/V (README section 4.4).
     - predriver bench (s_raw_ps_per_v, filter_db, s_ps_per_v) at every corner;
       spur row at every corner and both band edges.
   * - DR-3
     - The divider may draw only 20 uA from VREF, so the replica current it can
       absorb slews the follower's gate at 0.04 V/us, and a range step takes
       microseconds.
     - serious
     - IR is sourced into G and sunk again out of TAP by a matched mirror, and
       follows the tap voltage, so it scales with RANGE. The gate time constant
       is 14.5 to 23.0 ns by formula, and the measured pole from VREF to FG is
       27.2 to 45.3 ns (README section 4.4).
     - settle_up and settle_down rows on the range bench (up_ns, down_ns) at
       every corner and both band edges, saving G, FG and RAIL. Startup row.
       Rail bench (tau_ns, tau_pole_ns, slew_v_us, iref_ua).
   * - DR-4
     - MH has about 45 mV of overdrive at ss_cold, so a 25 ohm MH grows to about
       190 um, and its gate charge puts the supply power over 3.0 mW.
     - serious
     - MH is sized at ss_cold with the rail 12% high. The transformed resistance
       is 129 ohm, near the low end of the 120 to 170 ohm window, because MH's
       on-resistance falls with the rail. The ron table shows that the plan's
       width estimate was low; MH is 220 um (23.3 ohm at ss_cold).
     - switch bench (rh_ohm, rl_ohm) at every corner; psupply row at tt;
       pout_high row at every corner.
   * - DR-5
     - A self-biased inverter has no headroom at ss_cold, where VTN + abs(VTP)
       is about 1.12 V against about 1.03 V of VDDD.
     - serious
     - The input stage couples RFIN to separate NMOS and PMOS gates, each biased
       from its own diode-connected replica.
     - input bench (0.2 V peak, 2.480 GHz) at every corner; startup row.
   * - DR-6
     - A current pushed into RAIL charges CR toward VDD, and with the carrier
       running the switching ripple on CR reads as a large overshoot of a small
       step.
     - serious
     - The stability bench draws 50 uA from RAIL with the carrier running, and
       measures the rail averaged over whole carrier periods.
     - test ``Transients.test_overshoot_with_carrier_ripple``; stability row at
       every corner.
   * - DR-7
     - CB blocks all DC, so without switching RAIL has no load and floats up on
       leakage.
     - minor
     - RBL, an rppd bleeder of 31 kohm, holds RAIL. Benches other than startup
       start VDDD and RAIL from .ic at their loaded values, found at each
       corner by a secant step (R3-1).
     - startup row. The project rows power_storage, ripple_storage,
       range_storage and stability_storage hold the charge that CD, CR and CF
       give or take over each window to 0.5% of the supply's (R3-1), and
       model_storage does the same for the model bench's transistor runs. The
       pause bench prints the rail while the carrier is absent (rail_idle_v).
   * - DR-8
     - The switch-node charge comes from VDD through the follower, about
       160 uW, and soft switching cannot be assumed.
     - minor
     - The power table counts it; no soft switching is assumed.
     - psupply row at tt. The power bench prints the total supply current in
       each range (isupply_high_ma, isupply_low_ma). The extracted core's
       devices cannot be reached, so the follower's share is no longer split
       out (DR-13). The switch bench prints the rail current with ideal gate
       drives on the schematic (irail_high_ua, irail_low_ua).
   * - DR-9
     - A rail 13% low costs 1.21 dB, and in the low range a 25% replica current
       error and 3-sigma Vth mismatch overspent the rail's share.
     - minor
     - The rail share is +12%/-11%. IR tracks the follower's current density
       within -14.1 to +8.3% (rail bench, README section 4.4), and the
       replica's gate area is 10 um2.
     - pout_low row at every corner and both band edges, and pout_low_mc. The
       power bench prints the rail (rail_low_v). Rail bench
       (density_err_pct).
   * - DR-10
     - CD drawn as small unit cells would extract to over 1,000 PSP instances and
       slow every run several times.
     - minor
     - CD is two large devices in orma_filter, which stays schematic, so CD is
       not extracted. Magic's 113 MOS lines of the drawn core are merged into
       15 devices (README section 4.5).
     - run times of the CI run on the extracted core (README section 4.8),
       where the power bench took 85 minutes of one core for 22 runs of up to
       4.8 minutes each. The wall time of one power run at tt alone is not
       recorded.
   * - DR-11
     - MH's on-resistance was budgeted at typical only, and is over twice as
       large at ss.
     - minor
     - As DR-4.
     - As DR-4.
   * - R2-1
     - CD drawn as ten devices of about 158 um square: at 10 MHz the channel
       charge reaches only about 22 um in from the source and drain, so CD looks
       like 27 ohm instead of 5 ohm and the spur rises by 12 dB. A quasi-static
       model and capacitance-only extraction both hide it.
     - serious
     - CD's channel length is at most 10 um, with source and drain along both
       sides of every finger (two inverted PMOS devices of 1550 fingers, each
       10 um by 10 um). The distributed channel resistance
       L/(12 W mu Cox Vov) is then 0.42 ohm at ss_cold against 4.3 ohm of CD's
       reactance at 10 MHz. In series with CD it would change the filter's
       attenuation by under 0.2 dB (by calculation), so the quasi-static model
       is kept and no resistance is added.
     - predriver bench (cd_channel_ohm, cd_reactance_ohm, cd_channel_pct) at
       every corner, from a bench copy of one finger.
   * - R2-2
     - Every bench applied 0.4 V, though the IP must work from 0.2 V. A 90 mV
       switching offset gives a 15% duty error at 0.2 V and H2 near -24 dBc.
     - serious
     - The power and ripple benches run each state at 0.4 V and at 0.2 V at every
       corner and print both values under the row's figure, so each row takes
       the worse of the two levels.
     - rows function, pout_low, pout_high, h2 and h3 in both ranges, psupply,
       spur, pout_low_mc and h2_high_mc. The model rows
       prediction_pout_high, prediction_pout_low, model_pout and model_spur
       also take both carrier levels.
   * - R3-1
     - The power bench started VDDD 30 mV below VDD, but the loaded drop was
       35 to 36 mV at tt. With RD and CD near 76 ns, CD supplied about 42 uA
       over the window, so the supply power read 2.96 mW where the steady state
       gives 3.01 mW, and the row power_settled (1% drift) could not see it.
     - serious
     - Every settled bench (power, ripple, range, stability, pause) finds its
       start at each corner with two 10 ns runs that hold VDDD and RAIL at two
       levels, and one secant step on the mean holding current. The rows
       power_storage, ripple_storage, range_storage and stability_storage
       hold the charge that CD, CR and CF give or take over the window to
       0.5% of the supply's. The old start reads 1.7 to 2.8% at tt. The
       model bench's transistor runs are made from the power and ripple decks
       and start the same way, and model_storage holds their charge.
     - the four storage rows at every corner, and model_storage (0.36 % worst
       in the CI run). Tests ``Storage`` in tests/test_measure.py.
       ``signoff sim signoff/orma.toml power --corner tt --at steady=0`` shows
       the old start failing.
   * - R3-2
     - Supply power had no margin for the layout. In steady state at tt the
       pre-driver took 2.19 mW of 3.01 mW.
     - serious
     - The GL driver was cut to 0.55 and the replicas to half their current,
       and the IR mirrors of orma_bias carry IR/2 in their sense and sink
       branches. The input stage, the GLB stage and the GH driver keep the
       first cut's sizes, and the GH coupling plates grew, because the drawn
       wiring slowed both paths and a smaller input stage let the ripple spur
       grow with a 0.2 V carrier (design notes 5.6 and 5.7). The supply
       power at tt and 2.480 GHz is 2.87 mW on the extracted core (README
       section 2) and 2.84 mW on the schematic (README section 5).
     - psupply row at tt and both band edges, on the extracted core.
   * - R3-3
     - GH fell slowly at ss_cold, because the bias of the GH driver's NMOS gate
       is a fixed share of VDDD and sat 83 mV below the NMOS replica there.
     - minor
     - Partly mended. Biasing ghn from the NMOS replica sped the GH fall but
       either lowered GH's top with a 0.2 V carrier, which costs MH's drive,
       or made the channels overlap (13 fC a period at tt, low-range H2
       -28.6 dBc), so ghn stays a fixed share of VDDD (design note 2.12). The
       share was raised from 0.535 to 0.56 with larger GH coupling plates to
       hold GH's duty under the drawn wiring (design note 5.6), and the input
       stage went back to its first size (design note 5.7). In the CI run the
       extracted core keeps at least 1.1 dB to both edges of both
       output-power windows (section 2 of the README).
     - pout_high and pout_low rows at every corner and both band edges.
   * - R3-4
     - The non-overlap was timed at 50% of VDDD, but MH conducts from about
       0.4 V with its source at ground, so the channels overlapped about 10 ps
       a period at tt.
     - minor
     - The predriver bench times the overlap and the gap on the channel
       currents of MH and ML (above 20 uA) and prints the overlap charge.
     - predriver bench (overlap_ps, overlap_fc, gap_ps) at every corner.
   * - R3-5
     - Nothing covered the carrier being absent. The pre-driver then idles in
       class A, both switches are off and RAIL rises to about 0.51 V.
     - minor
     - The pause bench stops the carrier for 300 ns and resumes it. The
       project row pause_settle holds the output power within 1 dB of its
       final value within 200 ns of the carrier's return, and the bench prints
       the supply current while the carrier is absent. With the halved
       replicas and the final sizes the pre-driver's idle current is 1.33 mA
       at tt (predriver bench, README section 4.4).
     - pause_settle row at every corner. Pause bench (idle_ma). Predriver
       bench (i_idle_ma).
   * - R3-6
     - The replica nodes bn and bp carried 80 to 100 mV peak-to-peak of
       carrier, fed back through the gate-bias resistors.
     - minor
     - xcbn and xcbp (1 pF each) decouple them to 2.0 to 4.2 mV on bn and
       3.0 to 4.9 mV on bp at the four corners (README section 4.4).
     - predriver bench (bn_pp_mv, bp_pp_mv).
   * - R3-7
     - RANGE was driven by an ideal source.
     - minor
     - Every whole-circuit bench feeds RANGE through 1 kohm, and the range
       bench gives it 1 ns edges.
     - range and startup benches.
   * - R3-8
     - The ripple spur's worst case lay outside the locked corners (ss with bcs
       resistors and capacitors, 1.08 V, 70 C: -44.3 dBc, and low-range H2 2.9 dB
       worse than the worst locked corner).
     - minor
     - ``make crossed`` runs the block benches and the power bench at both band
       edges and the ripple bench at 2.480 GHz at ten crossed corners, on the
       extracted core. In its run on this circuit every crossed corner met the
       output-power, harmonic, spur and storage limits; the spur at ss with
       bcs resistors and capacitors read -43.9 dBc, and the worst H2 was
       -30.2 dBc at fs, 1.08 V and 70 C (README section 4.6).
     - ``make crossed`` (outside CI).
   * - R3-9
     - Ripple below the VDDD filter's corner was not covered. With 20 mV at
       1 MHz the filter passes about 18 mV, and the sidebands read -38.7 dBc at
       ss_hot and 2.480 GHz, almost all phase modulation.
     - serious
     - ``make ripple-sweep`` runs the ripple bench at 1, 3, 10 and 30 MHz at
       the four corners from a settled start over at least two ripple periods.
       Three attempts to lower the pre-driver's delay slope are recorded in
       design note 2.12. On the extracted core at 2.480 GHz, 1 MHz gives
       -35.3 dBc at ss_hot and ss_cold with a 0.2 V carrier (-37.7 and
       -37.3 dBc at 0.4 V) and -39.7 dBc at tt with 0.2 V, and 3 MHz gives
       -38.5 dBc at the slow corners with 0.2 V; 10 and 30 MHz meet -40 dBc at
       every corner (README section 4.7). The case stands in signoff/pending
       as ripple_low_frequency.
     - ``make ripple-sweep`` (outside CI).
   * - DR-12
     - Once orma_core is signed off extracted, a planted fault that patches only
       a drawn block's schematic makes signoff compare the extracted netlist
       with a patched schematic. The mismatch is an error rather than a
       caught failure, so the faults check fails.
     - serious
     - The circuit fault sink_4x (tests/faults/sink_4x.patch, the IR sink at
       four times its width) sits in orma_bias, which stays schematic. Its
       [[fault]] entry in signoff/orma.toml must fail spec:function. The
       layout fault missing_via leaves out the Via1 row of ML's gate in the
       drawing script, is redrawn with ``make layout`` and must fail LVS in
       signoff/orma_core.toml.
     - the faults check of ``signoff run`` on both configurations. In the CI
       run of README section 2, sink_4x failed the function row and
       missing_via failed LVS.
   * - DR-13
     - The power bench saved MF's internal current by its device path. The
       extracted netlist is flat and renumbered, so that vector does not
       exist, and every row of the power bench would be void at every corner.
     - serious
     - The whole-circuit benches measure through nets and ports only. The
       power bench prints the total supply current (isupply_high_ma,
       isupply_low_ma) and no longer splits out the rail's share. No separate
       supply port was added for MF's drain.
     - every row of the power bench on the extracted core (function_tt,
       function, pout_high, pout_low, h2 and h3 in both ranges, psupply,
       pout_low_mc, h2_high_mc, power_storage and the stretch row
       efficiency), as in the CI run of README section 2.
   * - DR-14
     - CM at twice its value moves the switch's load from 128.7 ohm to
       58.7 - j22.5 ohm. With the rail sagging under the larger current the
       output moves by -0.6 dB in the high range and -1.5 dB in the low range
       at tt, inside both windows, so no row catches the slip reliably.
     - serious
     - The model solves the rail against the follower's load line
       (model.operating_point) and reads the match's element values from its
       simulation. The planted slip is CM at ten times its value
       (tests/faults/cm_10x.patch, ten plates in parallel), which leaves the
       switch about 27 + j18 ohm instead of 129 ohm at 2.441 GHz. The fault
       cm_10x in signoff/orma.toml must fail spec:prediction_pout_high.
     - the project rows prediction_pout_high and prediction_pout_low on the
       model's own predicted output power (bench prediction, all 40 channels,
       both carrier levels, every corner). In the CI run the rows read -11.44
       to -9.16 dBm and -20.67 to -19.46 dBm, and cm_10x failed
       prediction_pout_high (-31.3 to -23.9 dBm).
   * - DR-15
     - The model's two ripple paths (rail AM and delay PM) predicted -47.9 dBc
       in phase from the first cut's ss_hot block figures, against -44.2 dBc
       on transistors. That is 3.7 dB against the 2 dB of model_spur. The
       missing term is the switches' on-resistance moving with VDDD through
       their gate drive (design note 2.11).
     - serious
     - The model carries the on-resistance's AM path beside the rail's AM and
       the delay's PM, at both carrier levels. model.carrier_slopes gives
       d ln V(ANT)/d VDDD from stage runs in which the on-resistance and SW's
       edge times move with VDDD. No closure of the spur budget on block
       figures before the model was written is recorded in this repository.
     - model_spur on the bench model at every corner and both band edges,
       which prints the model's AM and PM beside the transistors' at each
       carrier level (model_pm_400mv_mrad and transistor_pm_400mv_mrad, for
       example). In the CI run the spur error is 0.73 dB at worst (tt, 2.480 GHz).
   * - DR-16
     - Cutting the pre-driver for power (70% widths, -0.37 mW at tt) slows the
       drivers into the fixed switch gates. The delay slope then rises to
       about 90 to 107 ps/V at the slow corners and the 1 MHz sidebands to
       about -36 dBc, while the low-frequency ripple case asks for a lower
       slope.
     - serious
     - Power was taken first from the stages that drive no switch gate. The
       replicas run at half their current, the IR mirrors carry IR/2, and the
       GL driver went to 0.55 of the first cut (R3-2). The GH driver keeps its
       size, because a narrower xnh raised the slope to 53 to 59 ps/V (design
       note 2.12). The cuts cost 0.2 to 0.3 dB at the slow corners with a
       0.2 V carrier (design note 2.16), and the input and GLB stages went back
       to the first cut's sizes for the drawn core (design notes 5.6 and 5.7).
       The raw delay slope reads -28 to -69 ps/V (README section 4.4). The
       low-frequency ripple case stays open as ripple_low_frequency in
       signoff/pending (R3-9).
     - psupply row at tt and both band edges. ``make ripple-sweep`` (outside
       CI, README section 4.7).
   * - DR-17
     - With the model bench running transistor comparisons at four corners and
       both band edges, beside the pause bench, the extracted core and the
       core's own configuration, CI comes to 31 to 46 minutes.
     - serious
     - The model is split into two benches. The short bench prediction makes
       the block runs and evaluates the equations, and carries the rows
       prediction_pout_high and prediction_pout_low and the fault cm_10x. The
       comparison bench model sets the model beside short settled transistor
       runs made from benches/power.sp and benches/ripple.sp with shorter
       windows (40 ns of output power after 20 ns, and 200 ns of ripple after
       100 ns of lead).
     - CI's run time, recorded in README section 4.8: 2672 s with both model
       benches on 2026-12-20, over the 30 minutes aimed at. After the cuts
       of design notes 4.5 to 4.11, 1609 s and 179.6 core-minutes of CPU in
       the second CI run of 2026-12-21.
   * - M-1
     - With the pre-driver's static delay slope against VDDD, the model's PM
       was 3.2 mrad and its worse sideband -50.4 dBc at tt (2.480 GHz, 0.4 V
       carrier, 20 mV at 10 MHz on VDD), where the transistors give 6.3 mrad
       and -47.2 dBc in the CI run, so model_spur would miss by 3.2 dB. The
       pre-driver's bias nodes
       settle with a time constant of 20 to 30 ns after VDDD moves. Just after
       a VDDD step the delay slope at tt is about -100 ps/V against -48 ps/V
       settled, and at 10 MHz it lies between the two.
     - serious
     - The bench model runs the switching stage of the high range twice for
       140 ns, once with a 20 mV VDDD step at 20 ns and once without. The
       change of the centre of SW's pulses per volt is taken as the delay's
       step response and turned into a frequency response
       (modelbench.step_response and model.step_to_frequency). At tt the
       model then gives 6.0 mrad and -47.7 dBc (design note 6.1).
     - model_spur at every corner and both band edges (0.73 dB worst in the
       CI run). Tests ``Ripple.test_one_pole_step_response`` and
       ``Bench.test_step_response`` in tests/test_model.py.
   * - M-2
     - At ss_hot the model's rail ripple read 1.0 mV against 1.34 mV
       (0.4 V carrier) and 1.71 mV (0.2 V carrier) on transistors in the CI
       run. The stage's rail current moves with VDDD and with the rail, with
       the same lag as the delay, and the follower's output impedance turns
       that current into rail ripple.
     - minor
     - Step runs of VDDD and of the rail give the rail current's step
       responses. The rail's impedance comes from an AC run with a current
       drawn from RAIL, and model.rail_ripple closes the rail's loop. The
       model then gives 1.35 and 1.74 mV (design note 6.2).
     - model_spur at every corner (0.73 dB worst in the CI run). Tests
       ``Ripple.test_rail_ripple_adds_the_stage_current`` and
       ``Bench.test_period_means`` in tests/test_model.py.
   * - M-3
     - The model bench first ran the ripple deck with 30 ns of lead before a
       200 ns window. At ss_hot and ss_cold the transistor sidebands then read
       1.5 to 2 dB below those of the ripple bench's own lead and window,
       because the pre-driver's bias had not yet followed VDDD's ripple, and
       the model seemed to miss model_spur by 1.9 dB.
     - serious
     - The lead is 100 ns. At ss_hot, 2.480 GHz and 0.4 V the worse sideband
       then read -45.86 dBc against -45.93 dBc in the ripple sweep (design
       note 6.3).
     - model_spur at every corner and both band edges.
   * - M-4
     - With the power deck's 10 ns start runs, the model bench's 40 ns power
       windows read a storage charge of 0.97 % at ss_hot in the low range with
       a 0.2 V carrier, because VDDD started 0.3 mV off before the
       pre-driver's bias had settled.
     - minor
     - The power deck's start-run length is a parameter (force), 30 ns in
       the power bench and the model bench alike, which both read the
       window from 50 to 90 ns (design notes 6.4 and 4.10).
     - project row model_storage at every corner and both band edges.
   * - M-5
     - At ss_hot SW rings near 20 % of the rail while ML is on, so the mean of
       its 20 % crossings mixed two crossings a period, the stage read a
       183 ps rise, and the prediction bench gave -12.2 dBm in the high range
       where the transistors give -10.5 dBm.
     - serious
     - Each edge is timed from the 20 % and 80 % crossings nearest its own
       50 % crossing (modelbench.edge_time, design note 6.5).
     - rows prediction_pout_high and model_pout at every corner; test
       ``Bench.test_edge_time_with_a_wiggle``.
   * - M-6
     - Under the CM fault the stage's edges change shape, their slopes
       against the rail came out large, and the linear extrapolation far from
       the base gave a negative rail current, so the prediction bench stopped
       with an error instead of a figure.
     - minor
     - The stage's slopes hold within two steps of their base and the
       parameters stay at that edge beyond it (model.Stage.at); the model then
       predicts -31.3 to -23.9 dBm in the high range under the fault.
     - fault cm_10x; test ``OperatingPoint.test_slopes_hold_within_their_span``.
   * - R4-1
     - The sign-off extracts capacitance only. Extracted with wire and via
       resistance too, the first drawn core read -16.1 dBm instead of
       -10.9 dBm in the high range at ss_hot, 2.480 GHz and 0.2 V carrier,
       with GH swinging 0.25 to 0.78 V. Each driver's source sat 36 to 43 ohm
       from VDDD or VSS and 48 to 52 ohm from CDEC.
     - serious
     - The core is rewired by rule: every driver's source bus is strapped
       over its length and dropped to VSS (Metal4 and Metal5) and VDDD
       (TopMetal1) rails into CDEC's plates, MH's and MF's straps drop onto a
       Metal4 RAIL sheet to CR (1.5 ohm), the carrier nets run on via arrays,
       and the VDDD pin sits on CDEC (design notes 5.8, 5.10 and 5.15). The
       layout script prints each path's resistance against its budget. Most
       of the remaining loss came from Magic's one line a finger, not from
       wiring (design note 5.16), so the resistance netlist is merged by
       device as the signed-off one is.
     - make rc (power bench on the resistance extraction at tt and ss_hot,
       both band edges and both carrier levels, against the
       capacitance-only netlist), recorded in README section 4.5.
   * - R4-2
     - The same single cuts carried 0.69 to 0.74 mA of mean current at
       ff_cold, 1.7 to 1.85 times the 0.4 mA that the kit's process
       specification allows a Via1 to Via3 cut, and the 1 um Metal4 VDDD and
       VSS tracks about 2.1 mA.
     - serious
     - Via arrays and straps sized with 20 % margin at ff_cold; the drivers'
       buses are 1.5 um (design note 5.11).
     - make em (103 straps and cuts, worst 0.82 of the limit with margin,
       MH's SW bus at 1.31 mA, final layout); a 'tool:' row in signoff/pending, since signoff checks
       no electromigration.
   * - R4-3
     - The kit's antenna deck failed Ant.b on xmn's four gate fingers (gn on
       xcn's Metal5 plate, cumulative ratio 217 against 200).
     - serious
     - xcn has gn on its TopMetal1 plate and RFIN on its Metal5 plate. An
       antenna diode passed the deck but stopped Magic's resistance
       extraction (design note 5.9).
     - make antenna (no violation); a 'tool:' row in signoff/pending, since
       signoff checks no antennas.
   * - R4-4
     - The low range read down to -20.63 dBm at ss_hot, -20.51 dBm at
       ss_cold and -20.25 dBm in five of the ten mismatch samples, under the
       Bluetooth minimum of -20 dBm.
     - serious
     - XTRACK, an sg13_lv_nmos with its gate at VREF, closes the divider's
       foot, so both taps rise where the switches are slow, and the low tap
       is raised (design notes 7.2 to 7.6).
     - project rows pout_low_floor (every corner, both band edges, both
       carrier levels) and pout_low_floor_mc (ten samples at tt).
   * - R4-5
     - H2 at the antenna in the high range read -42.7 dBm at ss_hot and in
       one mismatch sample, 1.5 dB under the restricted-band limit of
       -41.2 dBm EIRP, and about -40.6 dBm at the crossed corner fs_hot_lv.
     - serious
     - CM is replaced by a series trap LT-CM at the second harmonic as the
       L-section's shunt element (design note 7.1). The model carries the
       trap (model.Match.lt and rlt).
     - project rows h2_high_dbm, h3_high_dbm and their mismatch rows, at most
       -47 dBm; make crossed (README section 4.6).
   * - R4-6
     - With no carrier the pre-driver draws 0.8 to 1.9 mA and ORMA has no
       off state.
     - serious
     - orma_en adds EN. In standby a PMOS header cuts VDDD, the follower's
       drain is opened, the bias and its kick are off and the divider's foot
       is open; orma is orma_en with EN at VDD (design notes 8.1 to 8.5).
     - standby and wake benches and their rows (standby_tt, standby,
       standby_pout, wake, inrush, wake_range, shutdown); the planted fault
       foot_short fails standby_tt.
   * - R4-7
     - The match's inductors are ideal L with series R; a drawn 17 nH spiral
       with an estimated 60 fF at each end moves the impedance at SW at
       ss_hot from 121 + j16 to 103 + j71 ohm.
     - minor
     - None: the specification defines both inductors (and now LT) as lumped
       Q = 10 models outside the core. The datasheet states the assumption.
     - the datasheet's application circuit.
   * - R4-8
     - On the extracted core MH and ML overlapped by 8.4 fC a period at tt
       and 16.4 fC at ff_cold, three to five times the schematic block
       figures.
     - minor
     - Recorded after the rewiring: 8.2 fC at tt and 17.2 fC at ff_cold
       (design note 5.14).
     - layout/overlap.py on the power bench's deck, README section 4.5.
   * - R4-9
     - The benches run only under signoff, and the datasheet gives neither
       RFIN's input impedance nor the supply current in each state.
     - minor
     - testbench/orma_en_tb.sp runs orma_en with plain ngspice and the
       kit's models and OSDI named from $PDK_ROOT. It prints the supply
       current in standby, with the carrier absent and in each range, and
       RFIN's input impedance at three channels. The datasheet gives both
       by corner.
     - make testbench at the four corners on the extracted core (README
       section 4.9).
   * - DR-18
     - When EN falls with the carrier present, CD keeps the pre-driver
       switching for microseconds and GH reaches SW through MH's overlap
       capacitance at about -37 dBm.
     - serious
     - xdis discharges VDDD (150 ns with CD) and xcr holds RAIL at VSS when
       EN falls. GH and GL lie inside the drawn core, so SW is clamped to
       VSS instead (xcsw), which also silences the carrier that reaches GH
       through the unpowered pre-driver (design note 8.3).
     - row shutdown (wake bench, output from 1 us after EN falls, every
       corner) and row standby_pout (standby bench).
   * - DR-19
     - MF with gate and source at VSS leaks about 75 nA at tt and a wide
       header 15 to 30 nA, against a standby budget of 0.1 uA.
     - serious
     - Releasing RAIL does not help, since RBL holds it within 2.3 mV of VSS
       at MF's leakage. MF's drain is opened by xsf, outside the drawn core,
       and every leaker is tabulated by make leakage (design notes 8.1 and
       8.2).
     - rows standby_tt and standby (standby bench at every corner) and
       standby_drift.
   * - DR-20
     - The wake-up inrush left out the pre-driver and the rail, a fixed gate
       ramp passes half the current at ss_cold that it passes at ff_cold,
       and a soft start threatens the locked start-up row.
     - serious
     - The header's gate falls through RG against a Miller capacitor, so CD
       charges at a set slope, and the limit covers the pre-driver and the
       rail because the row reads the whole supply current. At power-up of
       orma the header closes at once (design notes 8.4 and 8.5).
     - rows wake and inrush (wake bench at every corner) and the locked
       start-up row.
   * - DR-21
     - Centring the low range leaves about 0.1 dB above -20 dBm, less than
       the 0.3 dB by which the resistance extraction may differ.
     - serious
     - The spread is narrowed by XTRACK as well as centred, and the floor is
       read on the resistance extraction too.
     - make rc, low range at tt and ss_hot (README section 4.5).
   * - DR-22
     - A 2f trap beside CM raised H3 by 2 to 11 dB and detuned at +10 % MIM.
     - serious
     - The trap replaces CM as the L-section's shunt element. Both harmonics
       are read at both MIM corners (ss and ff corners).
     - rows h2_high_dbm and h3_high_dbm at every corner; make crossed.
