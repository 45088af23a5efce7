.. ------------------------------------------------------------------------------
.. design_review.rst : review findings of the ORMA plan and their cover
.. ------------------------------------------------------------------------------

====================
ORMA design review
====================

1. Findings
===========

The plan was reviewed before design work by reviewers who worked concrete cases
through it by hand. The table below keeps each finding with its failing case,
its severity, the fix taken and the test or run in this repository that covers
it. DR-1 to DR-11 come from the first review; R2-1 and R2-2 from a second
reading of the plan and the specification; R3-1 to R3-9 from a review of the
first cut, which re-ran its benches with extra probes at tt, ss_cold and ten
crossed corners. Runs named here are
``signoff sim signoff/orma.toml BENCH`` or ``signoff run signoff/orma.toml``;
the whole-circuit benches simulate the extracted core with the schematic
orma_filter, orma_bias and orma_match, and the block benches run on the
schematic blocks.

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
       sideband from the complex envelope and reports the worse.
     - ripple bench (lsb_dbc, usb_dbc, spur_dbc); test
       ``Sidebands.test_am_and_pm`` (AM and PM in quadrature give sidebands
       9.5 dB apart). The model that carries both paths is not built yet
       (model_spur is pending).
   * - DR-2
     - The pre-driver's delay slope against VDD near 1.0 V at ss_cold is 1.6 to
       2.6 %/%, so a 14 dB filter leaves 66 to 104 ps/V and a spur of -34 to
       -39 dBc.
     - serious
     - S after the filter is held at 30 ps/V at every corner. Every driver
       stage has its NMOS and PMOS gates coupled from the stage before and
       biased apart, so its delay barely moves with VDDD (raw slope 32 to
       84 ps/V), and RD with CD gives 13 to 14 dB at 10 MHz.
     - predriver bench (s_raw_ps_per_v, filter_db, s_ps_per_v) at every corner;
       spur row at every corner and both band edges.
   * - DR-3
     - The divider may draw only 20 uA from VREF, so the replica current it can
       absorb slews the follower's gate at 0.04 V/us, and a range step takes
       microseconds.
     - serious
     - IR is sourced into G and sunk again out of TAP by a matched mirror, and
       follows the tap voltage, so it scales with RANGE. The gate time constant
       is 15 to 24 ns by formula.
     - range bench (up_ns, down_ns) at every corner and both band edges, saving
       G, FG and RAIL; startup bench; rail bench (tau_ns, slew_v_us, iref_ua).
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
       start VDDD and RAIL from .ic at their loaded values.
     - startup row; the project's row power_settled holds the drift of VDDD,
       RAIL and FG over the power window to 1%; the ripple, range and stability
       benches print their own drift_pct.
   * - DR-8
     - The switch-node charge comes from VDD through the follower, about
       160 uW, and soft switching cannot be assumed.
     - minor
     - The power table counts it; no soft switching is assumed.
     - psupply row at tt; the power bench prints the supply current, the
       follower's share (irail) and the rest, pre-driver and bias (irest), in
       each range.
   * - DR-9
     - A rail 13% low costs 1.21 dB, and in the low range a 25% replica current
       error and 3-sigma Vth mismatch overspent the rail's share.
     - minor
     - The rail share is +12%/-11%. IR tracks the follower's current density
       (rail bench, within 14%), and the replica's gate area is 10 um2.
     - pout_low row at every corner and pout_low_mc, printing rail_low_v; rail
       bench (density_err_pct).
   * - DR-10
     - CD drawn as small unit cells would extract to over 1,000 PSP instances and
       slow every run several times.
     - minor
     - CD is two large devices.
     - wall time of one power run at tt, recorded in the README (schematic; the
       extracted core is not drawn yet).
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
       spur, pout_low_mc and h2_high_mc.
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
       0.5% of the supply's. The old start reads 1.7 to 2.8% at tt.
     - the four storage rows at every corner; tests ``Storage`` in
       tests/test_measure.py; ``signoff sim signoff/orma.toml power
       --corner tt --at steady=0`` shows the old start failing.
   * - R3-2
     - Supply power had no margin for the layout. In steady state at tt the
       pre-driver took 2.19 mW of 3.01 mW.
     - serious
     - The GL driver was cut to 0.55 and the replicas to half their current,
       and the IR mirrors of orma_bias carry IR/2 in their sense and sink
       branches. The input stage, the GLB stage and the GH driver keep the
       first cut's sizes, and the GH coupling plates grew, because the drawn
       wiring slowed both paths and a smaller input stage let the ripple spur
       grow with a 0.2 V carrier (design notes 5.6 and 5.7). Section 2 of the
       README gives the supply power on the schematic and on the extracted
       core.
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
       the supply current while the carrier is absent. The smaller replicas cut
       the pre-driver's idle current at tt from 1.38 to 1.10 mA (predriver
       bench).
     - pause_settle row at every corner; pause bench (idle_ma).
   * - R3-6
     - The replica nodes bn and bp carried 80 to 100 mV peak-to-peak of
       carrier, fed back through the gate-bias resistors.
     - minor
     - xcbn and xcbp (1 pF each) decouple them to 3 and 6 mV.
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

