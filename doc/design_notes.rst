.. ------------------------------------------------------------------------------
.. design_notes.rst : design failures met while building ORMA
.. ------------------------------------------------------------------------------

=====================
ORMA design notes
=====================

Each note gives what failed, its cause and the fix. Figures name the bench
and corner that showed them. They come from schematic simulation, except
where a note names the extracted core.

1. Switch and match
===================

1.1 Match resistance moved with the capacitor corner
   The first network, centred at 125 ohm, fell to 118.9 ohm at the slow corners,
   where cap_cmim is 10% high, and left the 120 to 170 ohm window. The L-section
   was re-centred at 128 to 129 ohm with a lower Q, which holds 121 to 136 ohm over
   corners and both band edges (switch bench).

1.2 Second-harmonic rejection at the fast corner
   With L1 at 15 nH the network rejected 2fc by only 12.9 dB at ff_cold and
   2.402 GHz. L1 was raised to 17 nH, which gives 14.5 dB for 0.12 dB more loss.

1.3 MH width at the rail's high limit
   At 210 to 220 um, MH met 0.2 times the transformed resistance only with the
   rail limit at 0.356 V. At the final limit of 0.3595 V it read 24.4 ohm against
   24.3 ohm, so MH went to 240 um (21.3 ohm at ss_cold, switch bench). The
   drivers of note 2.6 give a full gate swing, and MH is now 220 um (23.3 ohm).

1.4 Switch-node capacitance over its budget
   The node read 230 to 243 fF, and reads 210 to 223 fF with the final switches,
   against the 150 fF budget. MH alone adds about
   0.6 fF/um off and 0.9 fF/um on, and the width that the on-resistance needs at
   ss_cold sets it. The budget was written for a 100 to 150 um MH. The cost, about
   0.2 mW of rail power at tt, is inside the supply power limit, so the budget is
   left exceeded and the supply power row judges it.

1.5 Gate power read low in the switch bench
   Ramp sources return the gate charge on the falling edge, so the first reading
   was 125 uW. The bench now counts the charge drawn on each rising edge times
   VDDD (0.98 mW at tt).

2. Pre-driver
=============

2.1 Aligning latch fought the input stage
   A latch tying the two paths together at their first node held the weak input
   stage near 0.7 V. It was removed.

2.2 One input stage for both paths stalled at ss_cold
   Loaded by both paths, a single split-gate stage did not switch at ss_cold with
   a 0.2 V carrier. Each path now has its own lightly loaded split-gate stage.

2.3 Long chains made the delay follow the supply
   Mirror-image chains of three inverters gave a raw delay slope near 530 ps/V at
   ss_cold and would have needed about 11 nF of CD. The replica-biased input stage
   barely moves with VDDD, so GH was taken one inverter from it, which cut the raw
   slope to 122 ps/V (predriver bench, ss_cold).

2.4 VDDD drop at the fast corner
   RD sized at tt dropped 45 mV at ff_cold, where CD's gate leakage is about five
   times its typical value. RD was lowered to 19 ohm and CD cut from 5.0 to
   3.8 nF.

2.5 Edge pairing in the sensitivity measurement
   Pairing carrier and GH edges across half periods gave a false 3850 ps/V. Each
   GH edge is now timed from the carrier crossing of the same sense.

2.6 High-range power lost at the slow corners
   The first whole-circuit runs gave -12.1 dBm at ss_hot and ss_cold with a
   0.4 V carrier and -13.2 dBm with 0.2 V (power bench), against -10.2 dBm for
   the same rail with ideal gate drives (switch bench). GH came from a single
   inverter whose input did not swing fully at 0.2 V, its edges were slow into
   MH, and the GL path had one more inverter than the GH path, so the
   non-overlap at the GH fall grew from 18 ps at tt to 46 ps at ss. Every driver
   is now an inverter whose NMOS and PMOS gates are coupled from the stage before
   and biased apart, so each stage switches at the mean of its input and the
   duty holds at 0.2 V. The ss corners now give -10.8 to -11.2 dBm.

2.7 Non-overlap budget and the second harmonic
   With ideal drives, H2 at the load rose from -47 dBc at 5 ps of non-overlap
   to -21 dBc at 30 ps (switch bench, tt), because the switch node floats while
   both gates are low. The plan's 10 to 40 ps is too wide, so the drivers aim at
   5 to 12 ps at both edges.

2.8 Non-overlap spread over corners
   With plain inverters the GH-fall non-overlap spread by about 30 ps over
   corners, because the GL rise is a PMOS edge and the GH fall an NMOS edge. The
   GH driver's NMOS gate is biased at a fixed fraction of VDDD, which gives it
   less overdrive at ss and more at ff, so both edges move together.

2.9 Phase splitter and second input stage
   An inverter beside a transmission gate raised the raw delay slope to
   230 ps/V, and a second split-gate stage to 128 ps/V for 0.2 mW more. Both were
   dropped.

2.10 Gate leakage of an NMOS CD
   An NMOS CD of this area leaked 106 uA at tt and 530 uA at ff_cold, which
   dropped VDDD by more than 40 mV at ff_cold. CD is inverted PMOS gate
   capacitance, which leaks 11 uA at tt.

2.11 VDDD ripple in MH's gate drive
   With RD at 16 ohm the spur at ss_cold, 2.480 GHz and 0.2 V was -42.9 dBc,
   because VDDD ripple also moves MH's gate level and so its on-resistance,
   which adds AM. RD went to 20 ohm (-45.1 dBc).

2.12 GH driver bias tied to the NMOS replica
   Biasing the GH driver's NMOS gate near bn (bn plus 5% of the rest of VDDD,
   0.9 bn, then 0.92 bn) roughly halved the raw delay slope (31 to 40 ps/V at
   tt, ss_hot and ss_cold), which would bring the 1 MHz sidebands to about
   -45 dBc by the PM formula. Each version cost output power instead. Biased
   high, xnh kept conducting while GH should be high, and GH's top fell 77 mV
   short of VDDD at ss_hot with a 0.2 V carrier (-11.20 dBm into the block
   bench's match, against -10.43 dBm). Biased low, GH fell late and the
   channels overlapped by 13 fC a period at tt, which sagged the low rail and
   raised low-range H2 to -28.6 dBc (power bench, tt, 2.480 GHz). A narrower
   xnh (0.7) delayed the GH fall and raised the slope to 53 to 59 ps/V, and
   the low range at ss_hot and 0.2 V fell to -25.6 dBm. The bias stayed a
   fixed share of VDDD (0.535, later 0.56 for the drawn wiring, note 5.6),
   and the raw slope on the final sizes is -28 to -69 ps/V (README section
   4.4), so the 1 MHz ripple case stays open. The sweep on the extracted core (make ripple-sweep, 2.480 GHz)
   misses -40 dBc at 1 MHz at ss_hot, ss_cold and, with a 0.2 V carrier, at
   tt, and at 3 MHz at ss_hot and ss_cold with a 0.2 V carrier; the worst is
   -35.3 dBc.

2.13 GL path at half width
   With the GLB stage and the GL driver both at half width, GL came about
   10 ps late on both edges, with a 16 ps gap at the GH fall and 24 ps of
   overlap at the GH rise, and the low range at ss_hot read -21.26 dBm. The
   GLB stage went back to 0.7 of the first cut, which gives 3.4 fC of overlap
   at tt.

2.14 Replica current cut by resistor length
   Halving the replicas' current by doubling their resistors alone lowered bn
   by about 40 mV and cost 1.5 dB at ss_hot with a 0.2 V carrier. The replica
   devices were halved in width along with their current, which keeps their
   Vgs.

2.15 IR mirror ratio
   A 1:4 sense and sink ratio with 2.5 um fingers left the rail 25 mV low,
   because the narrow fingers do not match MR's 5 um fingers. The sense and
   sink branches carry IR/2 at a 1:2 ratio with matched 5 um fingers, within
   1 mV of the former rail levels (rail bench at tt, ss_hot and ss_cold).

2.16 Pre-driver power against output margin
   The cuts brought the steady-state supply power at tt to 2.61 to 2.69 mW on
   the schematic, but the slow corners lost 0.2 to 0.3 dB with a 0.2 V
   carrier. An input stage at 0.8 instead of 0.7 gained 0.1 to 0.3 dB at
   ss_hot for 2.73 mW at tt. The input stage, the GLB stage and the GH
   coupling plates later grew again for the drawn core (notes 5.6 and 5.7).

3. Rail path
============

3.1 Rail above the low tap
   With MF at 200/1 um the rail sat 20 mV above the low tap, because MF works at
   a drain voltage of VDD less the rail while MR works at its own Vgs, and MF's
   gm/gds was only about 35. MF moved to L = 1.6 um and the taps were retuned.

3.2 Rail ripple above 1 mV
   The first follower left 1.12 mV of rail ripple from 20 mV on VDD, through Cgd
   into FG, IR's own supply sensitivity, and the gate of the high tap switch at
   VDD. MF's width was halved, CR raised to 40 pF and the high tap switch cut to
   4 um (0.76 to 0.81 mV, rail bench).

3.3 A state with no replica current
   With no current, G rests at the tap and the device that senses IR stays off,
   which is stable. A start-up branch now turns the mirror on until G passes the
   NMOS threshold.

3.4 Gate pole slower than its formula
   The formula time constant is 19 to 32 ns, but the measured pole from VREF to
   FG is 46 to 82 ns, because IR follows G in a positive loop and part of MF's
   Cgs loads FG. A separate IR replica, an RC on the sensing gate and a capacitor
   on its source were tried; each cost ripple or settling. The range steps still
   settle inside 200 ns at every corner (rail bench, 158 ns worst at ss_hot).
   On the final sizes the rail bench gives 14.5 to 23.0 ns by formula and a
   27.2 to 45.3 ns pole (README section 4.4).

3.5 Corner parameters in early runs
   signoff appends each corner's .param after a deck's own defaults. Hand runs
   without that ran every corner at 1.2 V, so they were discarded, and every
   corner figure comes from signoff sim.

3.6 Rail overshoot under a load step
   The stability bench gave 21.7% at ff_cold against 20%. The cycle-averaged
   rail showed no ringing: FG dipped with the rail through MF's Cgs, which was
   about 40% of FG's capacitance, and then recovered with the gate's time
   constant. Doubling IR and MR alone changed nothing. MF's length was cut from
   1.6 um to 1 um, which cut Cgs, with MR, its current copy and the sink's cascode
   following (14.8% at ff_cold, 12.5% at tt). The rail ripple from VDD rose from
   0.8 mV to 1.0 mV.

4. Benches
==========

4.1 Time step
   The whole-circuit benches limit the step to 4 ps. Against 2 ps, the power
   bench at tt moved output power by 0.03 dB and H2 and H3 by 0.3 dB, and the
   ripple bench moved the spur by 0.03 dB, for less than half the run time.

4.2 Supply power read on a settling start
   The benches started VDDD 30 mV below VDD while the loaded drop at tt was
   35 to 36 mV, so CD handed back 1.7 to 2.8% of the supply's charge over the
   power window and the supply power read 2.96 mW instead of 3.02 mW (first
   cut, 2.480 GHz). The benches now find the loaded start at each corner with a
   secant step, and the storage rows hold the charge that CD, CR and CF give
   or take to 0.5% of the supply's.

4.3 Start measurements among the figures
   The start runs' measurements printed as 'name = value' and pushed the
   bench's own figures past the 30 names that signoff sim prints. They now go to
   start.log in the run's folder.

4.4 Control-block traps
   ngspice read ``power$case.txt`` as the variable ``case.txt``, so no record
   was written; ``power{$case}.txt`` works. In the predriver bench, ``reset``
   drops the saved vectors, so each run saves its own list, and a ``>`` inside a
   ``let`` line was read as a redirection, so the bench uses ``gt`` and ``lt``.

4.5 Third harmonic against the time step
   A larger step was tried to shorten the runs. Against 4 ps, a 5 ps step
   moved H3 by 0.23 to 0.28 dB, a 6 ps step by 0.50 to 0.54 dB and an 8 ps
   step by 1.0 to 1.8 dB, always downwards (power bench, ss_hot, 2.480 GHz,
   extracted core), while output power moved by 0.03 dB at most. The 4 ps
   record resampled at 8 ps moved H3 by 0.07 dB, so the error is the
   integration's and not the read-out's. The power bench's measuring run
   keeps 4 ps, and the benches that read output power, sidebands or cycle
   means run at 8 ps. The worse sideband of the ripple bench moved by 0.13
   dB at most, the range bench's settling times by 0.2 ns, the rail's
   overshoot by 0.1 point and the start-up time by 0.03 ns (ss_hot and
   ss_cold, extracted core). The model bench's stage runs use 8 ps as well.
   With them and the ripple deck at 8 ps, model_pout at ss_hot and 2.480
   GHz read 0.53 dB instead of 0.51 dB and model_spur 1.40 dB instead of
   1.30 dB, most of it from the transistor sideband.

4.6 Power window read on a start 0.5 mV off
   The power bench's lead was shortened on the loaded start. With the 10 ns
   start runs, VDDD started 0.55 mV above its loaded value in the low range
   at ss_hot with a 0.2 V carrier, and CD gave back 0.40% of the supply's
   charge over the window from 100 to 200 ns (2.480 GHz, extracted core).
   In a run at 8 ps a window from 40 to 140 ns read 0.73%. Start runs of 30
   ns brought the start within about 0.25 mV, and a window from 60 to 140
   ns then read 0.40% again, while the longer start runs took back most of
   the shorter lead (about a tenth of the bench's simulated time was
   saved). The bench keeps its 10 ns start runs and reads 100 ns after 100
   ns of lead.

4.7 Start runs at 8 ps
   With the start runs at 8 ps, the start of VDDD moved by 0.04 to 0.06 mV
   at tt and 2.480 GHz, and the model bench's storage charge over its 40 ns
   power window read 0.43% instead of 0.36% (extracted core). The step also
   bought little there, since a quarter of a 30 ns start run's steps were
   rejected while the carrier and the bias started, and the run took about
   21,000 Newton iterations, as many as 7,500 steps of 4 ps would. The
   start runs keep 4 ps.

4.8 Ripple read on 60 ns of lead
   The ripple bench read four ripple periods after 60 ns of lead. At ss_hot
   and 2.480 GHz the worse sideband of the first period still lay 0.1 to
   0.2 dB off those of later periods, and the other sideband up to 0.9 dB
   (extracted core), since the pre-driver's bias follows VDDD over the
   first 100 ns. The bench now reads two periods after 100 ns of lead, as
   the model bench's transistor runs do. The worse sideband at 0.2 V
   carrier reads -42.83 dBc as before (before the trap match and XTRACK).

4.9 Held states longer than their rows need
   The range bench held each RANGE state for 450 ns and the start-up bench
   ran for 1500 ns, against settling rows of 200 ns and 1000 ns. Together
   they took 64 minutes of one core in the CI run of 2026-12-20 (ORMA
   class-D driver, section 4.8). The range bench now holds each state for
   260 ns, so a settling time up to 210 ns is read and a longer one fails.
   The falling edge's figure moved from 104.9 ns to 103.3 ns at ss_hot and
   2.480 GHz, since its final power is now read 210 to 260 ns after the
   edge (extracted core). The start-up bench was cut to 800 ns, which read
   a settling time past 700 ns as a failure although the row allows 1000
   ns, so it now runs for 1100 ns (note 4.10). On the record of the 1500 ns
   run at ss_cold the figure is 258.0 ns for either length.

4.10 Power window after 30 ns start runs
   The power bench's measuring run spent 90 ns of its 200 ns on the lead,
   because the 10 ns start runs left VDDD a few tenths of a millivolt off
   (note 4.6). With 30 ns start runs, as in the model bench, and the window
   from 60 to 100 ns, a case cost 160 ns instead of 220 ns, and the bench
   took 27 % less CPU at tt (two copies of the tt deck run side by side,
   2.480 GHz). At ss_hot and 2.480 GHz the output power moved by 0.01 dB,
   H2 and H3 by 0.1 dB, and power_storage read 0.45 % instead of 0.38 %
   (extracted core, before the trap match). In the CI run of 2026-12-21 on
   the final circuit power_storage read 0.36 % at worst, and the window was
   moved to 50 to 90 ns for a further 6 % (note 4.11). With the trap match
   the model bench's own window from 20 to 60 ns read 0.48 % at ff_cold, so
   the model bench reads the power bench's window too. The start-up bench
   runs for 1100 ns, so that a settling time up to the row's 1000 ns is
   read against the last 100 ns.

4.11 CI over 200 core-minutes
   With the cuts of notes 4.5 to 4.10 the whole CI run of 2026-12-21 took
   1900 s and 224.6 core-minutes of CPU (user and system, 8 cores), against
   200. Every transient had been started with a print step of 1 ps, under
   its largest step of 4 or 8 ps. A print step equal to the largest step
   gave the same output power to four digits on the power deck at ss_hot
   and 9 % less CPU, so every bench and the model's stage runs now use it.
   The planted fault sink_4x is aimed at function_tt, which catches it at
   tt (-22.3 dBm), so the faults check reruns one power run instead of
   four, and the power window moved from 60-100 ns to 50-90 ns.
5. Layout
=========

5.1 Rail capacitor plates over the MIM area limit
   CR was four plates of 81.6 um, but the kit's rule MIM.g allows at most
   5625 um2 for one MIM device. CR is five plates of 73 um, still 40 pF.

5.2 Shorts through the MIM tabs
   A drop from an upper MIM row ran through a lower MIM's top-plate island and
   shorted bp to ghp, because the script's clash check recorded the drop's
   line but not its via stack. Later two small plates 1.2 um apart merged on
   Metal5 and shorted lbn to ghp. The check now records every via stack, and
   the script refuses plates closer than 2 um. LVS found both.

5.3 Resistor legs
   Leg lengths rounded to 1 nm left the folded rppd off the 5 nm grid (DRC).
   signoff extract then read a 40 um resistor as 40.45 um, because LVS and the
   kit's model count the bend differently. Each leg is snapped to 5 nm and cut
   by the mean of the two bend lengths, which keeps both within 0.8% of the
   netlist.

5.4 A failed PCell request passed
   ``klayout -zz`` returned 0 when the PCell script called ``sys.exit``, so a
   missing device went unnoticed. The script raises an exception instead, which
   returns 1.

5.5 Supply power of the first floor plan
   The first floor plan drew 3.02 mW at tt on the extracted core, over the
   specification's 3.0 mW. The drivers' coupling MIMs were moved into the row
   nearest the channel, which cut SX's wiring from 52 to 38 fF and the supply
   power to 2.93 mW (power bench, tt, with the pre-driver of the first cut).

5.6 Pre-driver timing under the drawn wiring
   With the final pre-driver the extracted core gave -25.2 dBm in the low range
   at ss_cold, 2.480 GHz and 0.2 V carrier, against -21.3 dBm on the schematic,
   and -12.1 dBm in the high range at ss_hot (power bench). The drawn wiring
   adds 13 to 21 fF to every coupled gate node (ghn, ghp, lbn, lbp, gln, glp),
   which cuts their coupled swing. GH's low time at ss_cold shrank from 151 to
   89 ps, the GL path came 35 ps late, the channels overlapped and the low rail
   sagged from 92 to 67 mV. Trial runs of the extracted netlist with sizes
   edited in place showed that larger GH coupling plates, ghn at 0.56 of VDDD
   and the GLB stage at the first cut's size together bring the rail back to
   88 mV. These went into the netlist and the layout, and both taps were then
   raised to centre the output power of the extracted core in its windows.

5.7 Ripple spur with a 0.2 V carrier on the drawn core
   With the input stage at 0.7 of the first cut, the extracted core read
   -36.5 dBc at ss_hot, 2.480 GHz and 0.2 V carrier (CI run of
   signoff/orma.toml), with 3.3 mV of rail ripple against 1.35 mV at 0.4 V.
   The input stage then leaves SX a partial swing, so the switches' drive and
   their overlap follow VDDD's ripple, which modulates the rail's load and
   MH's on-resistance. Trial runs of the extracted netlist gave -39.5 dBc
   with ghn back at 0.535 of VDDD, -37.3 dBc with the GLB stage at 0.7,
   -37.2 dBc with the high tap at 0.333 V, -40.2 dBc with both of the last
   two, and -43.0 dBc with the input stage at the first cut's size. The input
   stage went back to that size, which costs about 0.07 mW at tt (2.86 mW in
   a trial power run at 2.480 GHz). At that size SX still swings only from
   0.08 to 0.84 V at ss_hot, 2.480 GHz and 0.2 V carrier, with VDDD at
   1.05 V (the CI run's power deck at that corner, rerun with SX, GH and GL
   saved); GH swings from 0.005 to 1.007 V, and the spur reads -42.8 dBc
   there.

5.8 Resistance of the drivers' supply paths
   Extracted with resistance as well as capacitance, the first drawn core read
   -16.1 dBm instead of -10.9 dBm in the high range at ss_hot, 2.480 GHz and
   0.2 V carrier, with H2 at -24.8 dBc and GH swinging only 0.25 to 0.78 V.
   Every pre-driver connection passed one 0.5 um pad with one cut a via level
   and a 0.3 um Metal3 drop, which put each driver's source 36 to 43 ohm from
   VDDD or VSS and 48 to 52 ohm from CDEC. Each source bus is now strapped to
   Metal3 over its whole length and dropped, as wide as the bus, to one of two
   rails under the driver row: VSS on Metal4 and Metal5 into CDEC's bottom
   plate, VDDD on TopMetal1 into its top plate. The layout script adds each
   path up at 0.9 to 1.7 ohm against a tenth of the driver's on-resistance at
   ss_cold (5.7 ohm for xmn). Magic's resistance netlist of the final layout
   puts xmn's source 2.4 ohm and xmp's 1.5 ohm from CDEC, of which about
   0.6 ohm is the PCell's own source strips.

5.9 Antenna diode stopped the resistance extraction
   With xcn's Metal5 plate on gn, the kit's antenna deck failed Ant.b on xmn's
   four gate fingers (cumulative ratio 217 against 200). A kit antenna diode
   (dantenna) on gn passed the deck and LVS, but Magic's resistance extraction
   then stopped with a segmentation fault (exit -11) before it wrote a
   netlist. The diode was dropped, and xcn has gn on its TopMetal1 plate and
   rfin on its Metal5 plate instead, so no gate meets a Metal5 plate below the
   top metal. The deck passes (make antenna).

5.10 Rail path read as a single band
   The first rewiring added a 9.2 um Metal4 sheet under the 1 um RAIL band,
   with Via3 along the band's whole length. Magic's resistance extraction
   builds a tree and kept the band as the only path, which read 7.5 ohm from
   MH's drain to CR against the 2.3 ohm budget. On that netlist the high
   range read -11.45 and -11.53 dBm at ss_hot, 2.402 and 2.480 GHz and 0.4 V
   carrier (first make rc). MH's and each MF group's RAIL straps now drop
   onto the sheet on their own, with no Metal3 between them, and the
   extraction reads 1.5 ohm. Each CR plate also has a row of 11 TopVia1 cuts
   in place of one.

5.11 Mean current of the driver buses
   The electromigration table's first run read 0.87 mA in xnh and 0.84 mA in
   xph (make em, ff_cold, 2.402 GHz, 0.4 V carrier, high range, schematic
   core), over the 0.8 mA that a 1 um Metal1 bus may carry with 20 % margin.
   The drivers' source and drain buses are 1.5 um wide (1.2 mA).

5.12 Metal2 space at GH's widened leg
   Widened to 1 um, the GH route came 0.17 um from the source straps of xnh
   and xph at the driver pair's axis (M2.b, 0.21 um), and again 0.2 um from
   xnh's corner once the buses grew to 1.5 um. The route's vertical leg stays
   0.5 um wide and its horizontal leg runs 0.8 um below the driver row.

5.13 Output power and H2 with resistance still off their budgets
   After the rewiring (notes 5.8 and 5.10), the power bench on Magic's
   resistance netlist still misses the budget of 0.3 dB in output power and
   2 dB in H2 against the merged capacitance-only netlist (make rc, tt and
   ss_hot, 2.402 and 2.480 GHz, both ranges and carrier levels). The table
   below gives the worst cases of build/rc.txt.

   ========================  ==========  ==========  ==========  ==========
   Case                      Pout C      Pout RC     H2 C        H2 RC
   ========================  ==========  ==========  ==========  ==========
   ss_hot 2.480 GHz, high,   -11.06 dBm  -14.26 dBm  -30.9 dBc   -25.8 dBc
   0.2 V
   ss_hot 2.480 GHz, high,   -10.56 dBm  -11.44 dBm  -35.7 dBc   -29.3 dBc
   0.4 V
   tt 2.480 GHz, high,       -9.69 dBm   -10.74 dBm  -34.7 dBc   -26.1 dBc
   0.2 V
   tt 2.402 GHz, high,       -9.60 dBm   -9.88 dBm   -39.3 dBc   -32.7 dBc
   0.4 V
   ========================  ==========  ==========  ==========  ==========

   The three attempts were the drivers' supply rails into CDEC (the first make
   rc, -16.1 dBm before it at ss_hot, 2.480 GHz and 0.2 V), wide drops on via
   arrays for every carrier net with wider CR tabs, and the RAIL sheet as the
   only path from MH to CR (1.5 ohm). The loss is largest with the 0.2 V
   carrier, where the input stage already leaves SX a partial swing (note
   5.7), and H2 grows in both ranges, which points at the gates' duty rather
   than the supply. The layout script's estimates of every signal route are
   within their budgets, so the next step is to save SX, GH and GL in the
   resistance run and find which route's extracted resistance shifts the
   duty. Note 5.16 gives the cause, which was not the wiring.

5.14 Figures of the rewired core
   The merged capacitance-only netlist of the rewired core reads 2.92 mW of
   supply power in the high range at tt and 2.480 GHz (0.4 V carrier), -9.60
   to -9.69 dBm in the high range at tt and -10.55 to -11.06 dBm at ss_hot
   (make rc's capacitance-only runs, build/c_power, mismatch off). The
   channel overlap of MH and ML reads 8.2 fC a period at tt and 17.2 fC at
   ff_cold (layout/overlap.py on the power bench's deck at each corner, high
   range, 0.4 V carrier, 2.441 GHz, 20 periods after a loaded start), against
   8.4 fC and 16.4 fC before. The worst electromigration ratio is 0.80, on
   MH's 2 um SW bus at 1.28 mA (make em; 0.82 and 1.31 mA on the final
   layout with the trap and XTRACK). The kit's antenna deck passes (make
   antenna).


5.15 VDDD pin on the bias track
   The VDDD pin sat on the 1 um Metal4 track that feeds the bias resistors,
   8.4 ohm from CDEC in the resistance netlist, so the pre-driver's 2 mA
   dropped 17 mV between RD and the drivers at ss_hot. The pin is now on the
   TopMetal1 join of CDEC's top plates, and the filter feeds CDEC and the
   drivers' rail directly. On the per-finger resistance netlist of note 5.16
   this moved the high range at ss_hot, 2.480 GHz, from -14.26 to -13.84 dBm
   with a 0.2 V carrier and from -11.44 to -11.37 dBm with 0.4 V.

5.16 One line a finger in the resistance netlist
   The loss of note 5.13 was traced with the power deck cut to the high
   range at ss_hot, 2.480 GHz and 0.2 V carrier, run by hand in ngspice with
   SX, GH and the drivers' source nodes saved. On the resistance netlist GH
   swung 0.15 to 0.86 V against 0.01 to 0.99 V on the merged
   capacitance-only netlist, and SX 0.67 V against 0.74 V peak to peak,
   while the drivers' sources moved by under 5 mV. Shorting the wire
   resistors of SX, of every gate net, of gn, gp and RFIN, or of VSS and
   VDDD changed GH's swing by under 20 mV, and shorting every resistor left
   it at 0.75 V. With the resistors removed and each device's fingers
   merged as layout/merge.py does, the same netlist gave 0.98 V. The cause
   is the form of the devices, not the wiring: Magic writes each finger as
   a one-finger device, and PSP gives nine such fingers of xmp 20 % more
   drain capacitance (19.7 against 16.1 fF) and 25 % more gate capacitance
   than one device with ng = 9 and the same summed junction sizes (AC runs
   of the single device, tt). The signed-off netlist, the schematic and the
   kit's own LVS all use the multi-finger form, so the resistance netlist
   is now merged the same way: merge.py --rc ties each device's finger
   nodes of one net together and drops the device's own source and drain
   strips, and keeps every other resistor. On that netlist GH swings 0.02 to
   0.98 V and the output reads 0.28 dB under the capacitance-only figure at
   that point. The per-finger figures stay recorded in note 5.13; which
   form is nearer silicon was not measured here, and the gap between them
   is a modelling question for the kit's PSP cards, not for the wiring.

5.17 Wide-metal space and substrate-tie reach that the deck passes
   Two of the kit's rules were broken in the drawn core while the kit's DRC
   deck, as the sign-off runs it, found no error. Mn.e wants 0.24 um beside
   a Metal2 line wider than 0.39 um over a run of more than 1.0 um. GL's
   0.5 um route, centred on ML's 0.36 um gate bar, came 0.23 um from ML's
   2 um VSS bus over 1.02 um, and each MR's 0.5 um source cut sat 0.22 um
   from its own 0.4 um G wire over 2 um. The deck separates the metal from
   its own wide part with shielding, which finds no pair where both lines
   are wide, as all three were. LU.b wants every part of an N+ diffusion
   outside NWell within 20 um of a substrate tie; the follower row's only
   ties stood beside its end dummies, 40.3 um apart, so the middle of MF's
   ten-finger group was 20.24 um from both, and the deck passes a diffusion
   once any part of it is in reach. GL's last leg now runs level with the
   gate bar's lower edge, 0.3 um from the bus, MR's source cut sits 0.05 um
   further out, 0.27 um from the G wire, and a substrate tie on the row's
   axis between the drain bus and the G line is stacked into CDEC's bottom
   plate. layout/rules.py measures both rules as they are written (make
   rules, in CI) and finds none; the farthest N+ diffusion is 11.37 um from
   a tie. The edits change Magic's wiring capacitance by 0.12 fF (832.46 to
   832.58 fF, merged netlists, 2026-12-24) and GL's route by 0.01 ohm.

6. Model
========

6.1 Static delay slope in the PM path
   With the pre-driver's delay slope taken from two stage runs at fixed
   VDDD, the model gave 3.2 mrad of PM and a worse sideband of -50.4 dBc at
   tt, 2.480 GHz and 0.4 V carrier (20 mV at 10 MHz on VDD, model bench),
   where the transistors give 6.3 mrad and -47.2 dBc (the CI run's model
   bench). The pre-driver's
   bias nodes bn and bp settle 20 to 30 ns after VDDD moves, so just after a
   VDDD step the delay slope is about -100 ps/V against -48 ps/V settled
   (tt), and at 10 MHz it lies between the two. The model bench now runs the
   switching stage for 140 ns with a VDDD step at 20 ns and once without it,
   takes the change of SW's pulse centre per volt as the delay's step
   response, and turns that into the frequency response at each ripple
   frequency. At tt the model then gives 6.0 mrad and -47.7 dBc.

6.2 Rail ripple without the stage's own response
   At ss_hot, 2.480 GHz and 0.4 V carrier the model's rail ripple read
   1.0 mV against 1.34 mV on transistors (1.71 mV at 0.2 V, the CI run's
   model bench), because the AC run drew the stage as a fixed conductance. The stage's rail current also moves
   with VDDD through its timing, and its response to the rail has the same
   lag. The same step runs, with the rail stepped in a third run, now give
   the rail current's responses to VDDD and to the rail, and the model
   closes the rail's loop with the rail impedance of an AC run
   (model.rail_ripple). The rail ripple then reads 1.35 and 1.74 mV at
   ss_hot.

6.3 Ripple read on a short lead
   The model bench first ran the ripple deck with 30 ns of lead before a
   200 ns window. At ss_hot and ss_cold the transistor sidebands then read
   1.5 to 2 dB below those of the ripple bench's own 60 ns lead and 400 ns
   window, and the model seemed to miss by 1.9 dB. The pre-driver's bias had
   not followed VDDD's ripple yet. With 100 ns of lead the worse sideband at
   ss_hot and 0.4 V read -45.86 dBc against -45.93 dBc in the ripple sweep,
   and every worse sideband of the CI run's model bench lies within 0.2 dB of
   the sweep's.

6.4 Storage charge in short power windows
   The model bench's power runs measure 40 ns after 20 ns. With the power
   deck's 10 ns start runs the storage charge read 0.97% at ss_hot in the
   low range with a 0.2 V carrier, since VDDD started 0.3 mV off while the
   pre-driver's bias had not settled. The model bench runs the start for
   30 ns (the deck's parameter force), which gave 0.40%.

6.5 Edge times from crossings of a ringing low level
   At ss_hot in the high range SW rings near 20% of the rail while ML is on,
   so its 20% crossings came twice a period, and the mean crossing times gave
   a 183 ps rise. The prediction bench then read -12.2 dBm where the
   transistors gave -10.5 dBm. Each edge is now timed from the 20% and 80%
   crossings nearest its own 50% crossing.

6.6 Extrapolated stage under the CM fault
   With CM at ten times its value the stage's edges change shape, and the
   slopes of its parameters against the rail came out large (the rise time
   moved by 3.8 ns per volt). The bisection for the rail probes up to 1 V, and
   the linear extrapolation there gave a negative rail current, so the
   prediction bench stopped at tt instead of giving a figure. The slopes now
   hold within two steps of their base, and the parameters stay at that edge
   beyond it; the fault then gives -31.3 to -23.9 dBm in the high range (CI
   run).

6.7 Stage runs read before the pre-driver's bias settled
   The stage runs first lasted 20 ns and were read over their last 8 ns.
   Each starts from the idle operating point, and the pre-driver's bias
   settles over 20 to 30 ns, so at ss_hot in the high range with a 0.2 V
   carrier the stage's output read 0.09 dB below that of a 140 ns run of the
   same point (model bench). The stage runs now last 60 ns (0.02 dB).


6.8 SW's fall timed on a shoulder
   With the trap match the model bench's spur error at ss_hot and 2.402 GHz
   read 2.56 dB against 2 dB (model bench on the extracted core, on the
   commit that merged the trap), with the model's AM at 1.11% against 0.60%
   on transistors at 0.4 V carrier. After its fall SW rests for about 30 ps
   on ML's drop near 20% of the rail, at 0.204 of the rail in the stage's
   base run (high range, 0.4 V carrier) and at 0.196 of it with the rail
   20 mV higher. The 20% crossing of note 6.5 therefore jumped from after
   that shoulder to before it, and the fall time read 128.4 ps and then
   85.7 ps (-2130 ps/V), while the crossings of 40% and 60% moved by
   +11 ps/V. The stage's own fundamental at SW rises by 213% per volt of
   rail and 81% per volt of VDDD. The equations gave 431% and 135% with
   edges timed from 20% to 80%, and 208% and 85% with edges timed from 40%
   to 60%. Each edge is now timed on its slope between its 40% and 60%
   crossings nearest its 50% crossing, an edge that crosses 50% more than
   once counts once, and a record with more edges than carrier periods
   fails. The model's AM then read 0.59% against 0.60%, and the output
   power error fell from 0.57 dB to 0.13 dB, but the spur error rose to
   2.77 dB through the 0.2 V carrier (note 6.9).

6.9 Delay from pulse centres with a 0.2 V carrier
   With the edges of note 6.8 the model bench read spur errors of 2.77 dB at
   ss_hot and 2.402 GHz, 3.46 dB at ss_hot and 2.480 GHz and 2.27 dB at
   ss_cold and 2.402 GHz, each at 0.2 V carrier. At ss_hot and 2.402 GHz the
   model gave 5.96 mrad of PM with its AM and PM 6 degrees apart, where the
   transistors gave 7.79 mrad and 33 degrees, so the transistors' lower
   sideband stood 5.3 dB above the upper one and the model's did not. The
   step runs timed the delay on SW's pulse centres, which moved by 87 ps/V
   of VDDD at 10 MHz while the phase of SW's fundamental moved by 116 ps/V.
   The AM path also took its slope against VDDD from the static equations,
   128% per volt, while the fundamental's gain moves by 121% per volt at
   1 MHz and by 163% per volt at 10 MHz with a lag of 31 degrees, since the
   pre-driver's bias lags VDDD. The step runs now give the delay and the
   gain of SW's fundamental period by period, and the model takes both as
   step responses (the gain against VDDD replaces the static AM slope, as
   the delay did in note 6.1). The rail's own AM stays with the equations,
   since the fundamental's gain against the rail reads the same at 1 MHz
   and 10 MHz (212% per volt at 0.4 V carrier, 171% at 0.2 V). The spur
   error at ss_hot and 2.402 GHz then read 0.46 dB, with 7.44 mrad of PM
   and 42 degrees against 7.79 mrad and 33 degrees.

7. Output floor and harmonics
=============================

The figures in this section come from the power, switch and rail benches on
the extracted core with the schematic orma_filter, orma_bias and orma_match,
run one at a time with signoff sim, unless a note names another source.

7.1 Second harmonic at the antenna near the restricted-band limit
   H2 at the antenna in the high range read -42.7 dBm at ss_hot and in a
   mismatch sample at tt (0.2 V carrier), against -47 dBm. H2 is set at SW by
   the gates' duty error, and CM alone let the match reject 2f by only 15 to
   19 dB. CM was replaced by a series trap, LT of 1.9 nH (Q = 10 at
   2.441 GHz, 2.91 ohm) and CM of 0.562 pF, tuned to 4.87 GHz and equal to
   0.75 pF at the carrier. The match now rejects 2f by 34.3 to 43.8 dB and 3f
   by 30.8 to 31.4 dB at tt, ss_hot and ff_cold and both band edges (switch
   bench; ss_cold has ss_hot's MIM corner), against 15.2 to 18.9 dB and 29.6
   to 32.3 dB at 2.441 GHz with CM alone (switch bench, CI run of
   2026-12-20). H2 at the
   antenna reads -60.1 dBm at worst (ss_hot, 2.480 GHz, 0.2 V carrier) and
   H3 -51.0 dBm at worst (ff_cold, 2.480 GHz, 0.4 V carrier).

7.2 Trap frequency against the MIM corners
   The trap's capacitor moves by 10% with the MIM corner, which moves its
   resonance by about 5%, as far as the band's width at 2f. It is tuned to
   4.87 GHz, so that the band's upper 2f edge lies as far above the
   resonance at the +10% corner (6.8%) as its lower edge lies below the
   resonance at the -10% corner (6.4%). The worst rejections are
   37.9 dB at ss_hot and 2.480 GHz and 34.3 dB at ff_cold and 2.402 GHz
   (switch bench).

7.3 Impedance at SW under its block budget at the slow corners
   Below its resonance the trap reads as CM / (1 - (f/f0)^2), so the MIM
   corner moves it by 14% rather than 10%, and the impedance at SW spans
   113.9 to 132.6 ohm over corners and band edges (switch bench) against the
   plan's 120 to 170 ohm budget. The trap's loss takes 0.1 to 0.2 dB from
   the high range at tt. No row judges the impedance, and the high range and the
   supply power stay inside their rows (note 7.5), so the budget is left
   missed at the slow corners.

7.4 Low range under the Bluetooth floor
   The low range read -20.91 dBm at ss_hot, -20.76 dBm at ss_cold,
   -20.16 dBm at tt and -19.42 dBm at ff_cold with the trap match (the worst
   of both band edges and both carrier levels), against the -20 dBm floor.
   The rail is a ratio of the divider and tracks no corner, while the
   switches' on-resistance rises by a factor of 1.7 (ML) to 4.3 (MH) from
   ff_cold to ss_hot, so the spread over corners was 1.5 dB. The changes
   below were tried in turn.

   * The PMOS mirror of IR at 2 um length, to cut IR's rise with VDD. IR
     still rose by 7.8% from 1.08 V to 1.32 V (8.8% before), because MS's
     drain follows VDD; the low rail moved by 5.4 mV instead of 5.8 mV (rail
     bench, ss_cold), and the change was dropped.
   * MS at 20 um by 4 um. IR's rise with VDD fell to 5%, but MS no longer
     ran at MR's density and the density error of IR against MF went to
     +28 to +40% (rail bench), so this was dropped too.
   * XTRACK, an NMOS in triode closing the divider's foot, so that both
     taps rise where the switches are weak. As a 3 um by 0.45 um
     thick-oxide device with its gate at VDD it dropped 24 mV at tt, 40 mV
     at ss_hot, 30 mV at ss_cold and 18 mV at ff_cold (rail bench), and the
     low range read -19.33 to -18.76 dBm over corners and band edges. The
     specification allows sg13_lv MOS only, so it was replaced.
   * XTRACK as a 1 um by 1 um sg13_lv_nmos with its gate at VDD. Its drop
     fell from tt to ss_cold (49.8 mV to 47.4 mV, rail bench), because the
     thin oxide's mobility at 0 C outweighs its threshold, so ss_cold, the
     lowest corner, would have lost power.
   * XTRACK as a 4 um by 1 um sg13_lv_nmos with its gate at VREF, where
     the lower overdrive makes the threshold count. It drops 34.7 mV at tt,
     43.7 mV at ss_hot, 34.7 mV at ss_cold and 29.5 mV at ff_cold (rail
     bench), and its gate sees no supply ripple. With the low tap at
     0.108 V the low range reads -19.58 dBm at worst (ss_cold, 2.480 GHz,
     0.2 V carrier) and -18.61 dBm at best (ff_cold, 2.402 GHz), a spread
     of 0.97 dB, and this device was kept. The band's lower edge was run at
     ss_cold and ff_cold only.

7.5 High range and supply power with the trap and XTRACK
   The high range reads -10.98 dBm at worst (ss_hot, 2.480 GHz, 0.2 V
   carrier) and -9.17 dBm at best (ff_cold), near the centre of its window.
   The supply power at tt reads 2.89 mW at 2.480 GHz against 3.0 mW, so the
   high tap was not raised to centre the range further.

7.6 Low range over mismatch
   With the thick-oxide XTRACK of note 7.4, the ten mismatch samples at tt
   and 2.441 GHz read -19.62 dBm at worst (sample 2, 0.4 V carrier) and
   -18.66 dBm at best (sample 6, 0.2 V carrier), a spread of 0.96 dB
   against 0.70 dB in the CI run of 2026-12-20.
   With the final XTRACK the nominal at tt and 2.441 GHz reads -18.99 and
   -18.88 dBm, and the first four mismatch samples read -19.55 dBm at
   worst (sample 2, 0.4 V carrier) and -18.94 dBm at best; the other six
   were not rerun.

7.7 Model of the trap
   The model read CM alone and would have taken the trap's capacitor for the
   whole shunt. The model's match now holds LT and its series loss, read from
   the match's simulation like the other elements, and the model bench
   checks the equations against the simulated impedance at SW and transfer
   to the antenna at f, 2f and 3f, each to 1%, since the trap acts at 2f
   where an impedance at SW alone would not see it.

7.8 Model spur error with the trap
   With the trap the model bench's spur error at ss_hot and 2.402 GHz read
   2.07 dB, and 2.29 dB with the thick-oxide XTRACK too (note 7.4), against
   2 dB, and 0.71 dB with CM alone (model bench at that corner, each on its
   own commit). The transistors' sidebands did not move (-45.7 dBc at 0.4 V
   either way), but the model's AM rose from 0.69% to 0.99%. The cause was
   the timing of SW's fall on a shoulder near 20% of the rail in the stage
   runs, and the fix is given in note 6.8. Once the AM followed the
   transistors, the 0.2 V carrier showed that the PM path's delay and the AM
   path's slope against VDDD missed the lag of the pre-driver's bias, which
   note 6.9 mends.

   With both changes the model bench gives the errors below at every corner
   and band edge (model bench on the extracted core, one run at each point,
   each figure the worse of both carrier levels and, for output power, both
   ranges). The storage charge is that of the transistor runs, which these
   changes do not touch.

   =========  ========  ===============  ==============  ============
   Corner     Carrier   Output power     Spur error      Storage
              (GHz)     error (dB)       (dB)            (%)
   =========  ========  ===============  ==============  ============
   tt         2.402     0.13             0.30            0.37
   tt         2.480     0.14             0.83            0.38
   ss_hot     2.402     0.13             0.46            0.27
   ss_hot     2.480     0.15             0.76            0.26
   ss_cold    2.402     0.14             0.39            0.22
   ss_cold    2.480     0.18             0.42            0.21
   ff_cold    2.402     0.14             0.32            0.47
   ff_cold    2.480     0.11             0.36            0.48
   =========  ========  ===============  ==============  ============

   The prediction bench, with the edges of note 6.8, gives -10.87 to
   -9.08 dBm in the high range and -19.59 to -18.72 dBm in the low range
   over the four corners, 40 channels and both carrier levels (model). With
   the planted fault cm_10x applied to a copy of the project it gives
   -20.24 to -19.51 dBm in the high range at tt, so prediction_pout_high
   still fails under the fault.

8. Standby and wake-up
======================

The figures in this section come from the standby, wake, startup and power
benches on the extracted core with the schematic orma_enable, orma_filter,
orma_bias and orma_match, run one at a time with signoff sim, and from
``make leakage`` (an operating point of the schematic orma_en with EN low),
unless a note names another source.

8.1 Leakage in standby
   Before the header was sized, the leakage of the thin-oxide devices was
   read at 1.2 V and tt (0.06 nA/um for a 0.13 um NMOS, 0.035 nA/um for a
   0.13 um PMOS, 0.75 nA/um for a 1 um NMOS and under 0.01 nA/um for a 1 um
   PMOS). An 800 um header, which drops 6 mV at 1.7 mA at ss_hot, then
   leaks 27 nA, a quarter of the 0.1 uA budget. ``make leakage`` lists every
   device with EN low. At tt it gives 35.5 nA from VDD and 6.5 nA from VREF,
   and the largest channels are listed below.

   ==============  ===============  ========  =========================
   Device          Size (um)        nA        Path
   ==============  ===============  ========  =========================
   xfilt.xhd       800 / 0.13       27.1      VDD to VDDD, into xdis
   xbias.xswh      4 / 0.13         5.2       VREF's high tap to TAP
   xcore.xfol.xmr  10 / 1           3.5       TAP to G, into xfoff
   xcore.xfol.xmf  100 / 1          2.8       behind the open xsf
   xen.xsf         80 / 0.13        2.7       VDD to MF's drain
   xbias.xpoff     1 / 0.13         2.6       into the IR mirror's gate
   xbias.xms       5 / 1            2.4       PGATE to RS
   xbias.xtrack    4 / 1            1.2       the divider's open foot
   ==============  ===============  ========  =========================

   The same listing gives 36.9 nA at ss_hot, 1.1 nA at ss_cold and
   112.0 nA at ff_cold, from VDD and VREF together. The standby bench, with
   the carrier at 0.4 V, reads the same to within 0.2 nA (section 2 of the
   README gives its figures).

8.2 Releasing the rail does not cut MF's leakage
   With FG and RAIL at VSS, MF (100 um at 1 um) leaks about 75 nA at tt.
   The plan was to release RAIL once discharged, so that this leakage lifts
   MF's source above its gate. RBL (31 kohm) stays on the rail, and 75 nA
   holds the rail at 2.3 mV, far too little to turn MF off. The switch xsf
   (80 um PMOS, 36 ohm at ss_hot) opens MF's drain instead. It sits in
   orma_enable, outside the drawn core, because the core's VDD pin feeds
   MF's drain and nothing else. RAIL is then held at VSS by xcr for the
   whole standby, and MF reads 2.8 nA.

8.3 Output in standby through the unpowered pre-driver
   With VDDD discharged and RAIL at VSS, the standby bench read -59.6 dBm at
   the antenna at tt, against -60 dBm. GH and GL still carried 9.2 and
   7.8 mV peak to peak of the carrier, coupled through the input stage's
   and the drivers' capacitances, and SW 1.3 mV. GH and GL lie inside the
   drawn core, so holding them at VSS would need a redraw. The clamp xcsw
   (10 um NMOS, 10 fF on SW when off) shorts SW in standby instead. The
   output then reads -68.8 dBm at tt and -67.8 dBm at worst (ss_hot), and
   -69.3 to -67.9 dBm from 1 us after EN falls (wake bench). The clamp's
   capacitance moved the supply power at tt from 2.937 to 2.940 mW (power
   bench, 2.480 GHz).

8.4 Soft start against the corners
   The header's gate falls through RG (110 kohm) while CM (4.1 pF from the
   gate to the header's drain) holds the drain's slope at the current
   through RG over CM, so CD charges at a set slope. When VDDD stops
   rising, the gate falls on to VSS and the header closes fully, so nothing
   has to decide when the soft start ends. The current through RG is the
   gate's plateau voltage over RG, and the plateau is VDD less the header's
   Vsg, about 0.45 V at ss_cold and 0.85 V at ff_cold by the device sweeps.
   VDDD rises at 0.65 V/us at ss_cold, 0.69 V/us at ss_hot, 1.04 V/us at
   tt and 1.58 V/us at ff_cold (between 30% and 70% of its final value),
   and starts 417, 364, 247 and 166 ns after EN, the time the gate takes
   to fall from VDD to its plateau. The largest period-averaged supply
   current reads 4.0 mA at ss_cold and 8.7 mA at ff_cold, and the wake-up
   1.68 us at ss_cold and 0.72 us at ff_cold, so the design meets both
   limits with 13% and 16% left. A pull-down current referenced to VREF, or
   one proportional to absolute temperature (ff_cold and ss_cold share
   0 C), would narrow the spread; it was not built.

8.5 Soft start and the locked start-up row
   orma's EN rises with VDD. With the soft start acting at power-up, the
   start-up row would read about what the wake bench reads, 1.68 us at
   ss_cold, against 1000 ns. ARM therefore selects a hard pull-down of the
   header's gate (xfull) at power-up, and the soft start only after a
   standby. ARM is set while EN is low and cleared by HGL once the gate has
   fallen below about 0.3 V. A cross-coupled latch was written first and
   replaced before it was simulated, because with EN high its operating
   point also has a balanced solution, with current through both
   inverters, that a simulator's operating point can land on. As built,
   ARM has one DC state with EN high. The start-up bench reads 226 ns at
   tt, 288 ns at ss_hot, 275 ns at ss_cold and 183 ns at ff_cold (CI run of
   2026-12-21 on commit 11e75e4).

8.6 CPU time with the off state
   The wake bench took 14 minutes of one core at an 8 ps step and a
   relative tolerance of 1e-4 for 2.9 us. Its step is set by the
   truncation error on the carrier, not by the maximum step, since at 20 ps
   it still took 9.1 minutes for 2.56 us. At a relative tolerance of 1e-3 it
   took 4.1 minutes, and at tt the wake-up moved by 12 ns, the inrush by
   4 uA, the final power by 0.1 dB and the shutdown output by 0.002 dB.
   With the wake, range, start-up, pause and standby benches at 1e-3, a
   clean-clone CI run still took 274.8 core-minutes (2492 s on 8 cores),
   against 179.6 before the off state. The off state's 26 transistors had
   made every step dearer: the power bench's measuring run took as many
   time points as before (24,165 against 24,050 for one case at tt) but
   33.2 s of device loading instead of 18.7 s, because each PSP device
   costs about the same to evaluate whatever its width. The changes below
   were made.

   * The project's relative tolerance is 1e-3 for every bench. Against
     1e-4 on the same circuit, the power bench's high range at tt moved by
     0.004 dB, H2 at the antenna by 0.24 dB, H3 by 0.05 dB and the supply
     power by 0.0004 mW, in 65% of the time. At ss_hot and 2.480 GHz the
     output power and H3 matched to 0.001 dB. The ripple spur at ss_hot and
     2.480 GHz read -42.65 dBc against -42.60 dBc, the stability overshoot
     at ff_cold 17.46% against 17.47%, and the model's output power and
     spur errors at tt and 2.480 GHz 0.14 and 0.59 dB against 0.17 and
     0.66 dB.
   * The range, start-up and pause benches run at a 16 ps step (note 8.9).
   * Four transistors were taken out: RG returns to ENB instead of a switch
     to VSS, EN drives the gates that want it high without a buffer, and CD
     is one device of 3100 fingers instead of two. A fifth, xfull2, had to
     go back in (note 8.8).

   With these, a second clean-clone run took 230.4 core-minutes (2213 s),
   still over 200. The power bench and the model bench's copy of it took
   4347 s and about 1640 s of it, so their force runs now take an 8 ps step
   and their measuring runs 5 ps (note 8.10).

8.7 Steady state in standby
   CD, CR and CF reach VDD and VREF only through devices that are off, so
   the charge that they hold cannot feed the standby current. CD still
   moves up to 0.6 fC over the 20 ns window (10 to 28 fC in the first
   40 ns run), from the carrier rectified in the unpowered pre-driver and
   drained by xdis. The standby bench
   therefore shows its current settled by its own drift between the halves
   of the window. With a 40 ns run the drift read 1.1% at ff_cold, and the
   current at tt 1.4 nA above its settled value, because the current takes
   some 20 ns to settle after the carrier starts. The run is now 120 ns with
   the window in its last 20 ns, and the drift reads at most 0.11% (row
   standby_drift, at most 5%).

8.8 Header held on after EN fell
   With the second transistor of the header's hard pull-down (xfull2, gate
   at EN) taken out to save simulation time, the wake bench read -38.1 dBm
   from 1 us after EN fell at ss_cold, with VDDD still at 0.90 V. When EN
   fell, xfull still held the header's gate low, because ARM could not be
   set: xset pulled ARM up against xclr, which HGL held on while the gate
   stayed low. xoff and xfull fought over the gate and the header stayed
   on against xdis. xfull2 went back in, so the hard pull-down lets go of
   the gate as soon as EN falls.

8.9 Range, start-up and pause benches at 16 ps
   At a relative tolerance of 1e-3 these benches' step is held by their
   largest step again. At 16 ps instead of 8 ps the range bench at tt read
   78.1 and 78.9 ns down and 60.1 ns up at the band edges (78.9 and 60.3 ns
   at 8 ps) and the start-up bench at ss_hot 287.8 ns (287.1 ns), in about
   two thirds of the time. Their limits are 200 ns and 1000 ns, and each
   figure is a time to within 1 dB of a final power read at the same step.

8.10 Power bench steps and tolerance
   The power bench's force runs only find the loaded start. At a relative
   tolerance of 1e-3 an 8 ps step gave the same output power and H3 at
   ss_hot and 2.480 GHz to 0.001 dB, the supply power 0.001 mW higher and
   the storage charge 0.33% instead of 0.35%, in 15% less time. The
   measuring run at 5 ps instead of 4 ps moved the output power by at most
   0.01 dB, H3 at the antenna by at most 0.1 dB and the supply power by
   0.002 mW at ss_hot and ff_cold (2.480 GHz), in 18% less time. A third
   clean-clone CI run with both took 179.0 core-minutes (1725 s).

   That run's mismatch samples read up to 0.70% of storage charge (sample
   1, low range, 0.2 V carrier) and 0.55% (sample 10), against the
   project's 0.5% for the corner runs; no row judges the samples' storage.
   The CI run of 2026-12-21 before the off state read at most 0.36% there.
   In sample 1 VDDD started at 1.16146 V and ended the window there, but
   rose by 0.14 mV on CD in between. The same case with the whole deck at a
   relative tolerance of 1e-4 read 0.70% again, so the excursion is the
   circuit's and not the simulator's. Its cause was not found, and it
   stands in signoff/pending as power_storage_mc. A relative tolerance set
   with ngspice's ``option`` command in the control block after ``reset``
   does not reach the analysis (a sixth CI run with the measuring run set
   so wrote records identical to the fifth's), so a deck must set it with
   ``.option``.

   Shorter force runs (20 ns) saved 6% and raised the storage charge at
   ss_hot to 0.42%, and a 24 ps step in the range bench saved 13% and
   raised its storage charge from 0.25% to 0.32%, so neither was taken.
   The ripple bench at 12 ps, the wake bench at 30 ps and the model's stage
   runs at 16 ps took as long as before, since their step is set by the
   truncation error.
