.. ------------------------------------------------------------------------------
.. datasheet.rst : ORMA class-D driver datasheet
.. ------------------------------------------------------------------------------

===========================================
ORMA 2.4 GHz class-D driver for BLE, SG13G2
===========================================

1. Description
==============

ORMA is the output driver of a Bluetooth Low Energy transmitter on IHP SG13G2.
It delivers -10 dBm or -20 dBm of a 2.402 to 2.480 GHz carrier into a 50 ohm
antenna, chosen by the RANGE pin, from a 1.08 to 1.32 V supply that it shares
with a digital baseband. Two NMOS switches toggle the switch node SW between
ground and a low rail, and a lumped match raises the antenna's 50 ohm to about
129 ohm at SW, so a small output comes from full-swing switches. The rail is
an open-loop NMOS source follower whose gate is set from the bench reference
VREF and RANGE, so the output power does not follow the supply. A split-gate
pre-driver on a filtered supply VDDD keeps supply ripple off the carrier.

The block diagram shows the signal path and the rail path.

::

   VDD --RD--+-- VDDD (orma_filter)                      VDD
             CD                                           |
   RFIN --CN/CP--[split-gate input]--[drivers, CDEC]--GH--- MH (drain RAIL)
   (50 ohm)                                        +-GL--- ML      |
                                                         SW --L1--CB-- M --L2-- ANT (50 ohm)
                                                                       |
                                                                       CM
   VREF --[divider, two taps]--TAP--MR (diode)--G--RF--FG--MF (drain VDD)--RAIL--CR, RBL
             IR source into G, matched IR sink out of TAP, IR = V(TAP)/RS
   RANGE --[two inverters]--tap switches

The drawn core (orma_core) holds the pre-driver with its local decoupling, the
switches, the follower with its replica, and the rail capacitor CR. The VDDD
filter, the bias block and the match stay schematic, and the two inductors of
the match are lumped models with a Q of 10, outside the drawn core.

2. Pins
=======

The top cell ``orma`` has six pins.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Level
   * - RFIN
     - input
     - carrier sine, 2.402 to 2.480 GHz, 0.4 V peak open-circuit behind 50 ohm;
       works from 0.2 V peak
   * - RANGE
     - input
     - static CMOS level, high selects -10 dBm and low selects -20 dBm
   * - VREF
     - input
     - 0.600 V through 1 kohm; the IP draws at most 20 uA
   * - ANT
     - output
     - 50 ohm antenna, no DC path to the switch
   * - VDD
     - supply
     - 1.08 to 1.32 V, shared with the baseband, with ripple
   * - VSS
     - supply
     - ground

3. Electrical characteristics
=============================

Every figure in this section comes from the CI run of 2026-12-20 recorded in
README section 4.8 (``signoff run signoff/orma.toml``), on the extracted core
with the schematic orma_filter, orma_bias and orma_match and the estimated
wire loads outside the core. The four corners are tt (1.20 V, 27 C), ss_hot
(1.08 V, 70 C, worst-case resistors and capacitors), ss_cold (1.08 V, 0 C,
worst case) and ff_cold (1.32 V, 0 C, best case). Each figure covers both
carrier levels (0.4 V and 0.2 V peak) and, where the row says so, both band
edges.

3.1 Over the four corners
-------------------------

The table gives the minimum and maximum over the four corners and the typical
figure at tt, with the specification's limit.

.. list-table::
   :header-rows: 1
   :widths: 34 20 10 14 10 8 14

   * - Parameter
     - Conditions
     - Min
     - Typ (tt)
     - Max
     - Unit
     - Limit
   * - Output power, high range
     - RANGE high, both band edges
     - -10.89
     - -9.64 to -9.58
     - -9.14
     - dBm
     - -12 to -8
   * - Output power, low range
     - RANGE low, both band edges
     - -20.63
     - -19.97 to -19.81
     - -19.33
     - dBm
     - -22 to -18
   * - Second harmonic, high range
     - at ANT
     - -40.9
     - -40.2 to -35.4
     - -31.8
     - dBc
     - at most -25
   * - Third harmonic, high range
     - at ANT
     - -50.1
     - -44.4 to -42.4
     - -40.2
     - dBc
     - at most -25
   * - Second harmonic, low range
     - at ANT
     - -59.8
     - -59.8 to -49.7
     - -38.3
     - dBc
     - at most -25
   * - Third harmonic, low range
     - at ANT
     - -44.1
     - -41.6 to -40.2
     - -38.8
     - dBc
     - at most -25
   * - Supply power, high range
     - tt only, both band edges
     -
     - 2.81 to 2.87
     -
     - mW
     - at most 3.0
   * - Efficiency, high range
     - tt only
     -
     - 3.84 to 3.88
     -
     - %
     - goal 10
   * - Ripple spur, worse sideband
     - 20 mV peak at 10 MHz on VDD, high range
     - -48.8
     - -48.3 to -47.2
     - -42.8
     - dBc
     - at most -40
   * - Settling after RANGE rises
     - to within 1 dB of final power
     - 51.3
     - 64.0 to 64.1
     - 79.7
     - ns
     - at most 200
   * - Settling after RANGE falls
     - to within 1 dB of final power
     - 63.3
     - 80.6 to 80.7
     - 104.9
     - ns
     - at most 200
   * - Rail overshoot
     - 50 uA load step on RAIL, carrier running
     - 10.9
     - 14.2
     - 17.2
     - %
     - at most 20
   * - Start-up
     - VDD, VREF and RANGE ramp in 100 ns
     - 179
     - 219
     - 276
     - ns
     - at most 1000
   * - Settling after a 300 ns carrier pause
     - high range
     - 7.6
     - 10.0
     - 13.3
     - ns
     - at most 200 (project row)
   * - Output power, low range, mismatch
     - 10 samples at tt, fixed seeds
     - -20.25
     -
     - -19.55
     - dBm
     - -22 to -18
   * - Second harmonic, high range, mismatch
     - 10 samples at tt, fixed seeds
     - -41.1
     -
     - -32.9
     - dBc
     - at most -25

The stretch goals are missed. The efficiency is 3.84 % against 10 % at tt,
and the worst ripple spur is -42.8 dBc against -50 dBc.

3.2 By corner
-------------

The table gives each corner's range over both band edges and both carrier
levels.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Parameter
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Output power, high range (dBm)
     - -9.64 to -9.58
     - -10.89 to -10.52
     - -10.58 to -10.34
     - -9.17 to -9.14
   * - Output power, low range (dBm)
     - -19.97 to -19.81
     - -20.63 to -20.56
     - -20.51 to -20.45
     - -19.59 to -19.33
   * - Worst H2, high / low (dBc)
     - -35.4 / -49.7
     - -31.8 / -44.6
     - -35.4 / -38.3
     - -35.3 / -39.4
   * - Worst H3, high / low (dBc)
     - -42.4 / -40.2
     - -45.3 / -42.2
     - -44.7 / -42.2
     - -40.2 / -38.8
   * - Ripple spur (dBc)
     - -48.3 to -47.2
     - -45.9 to -42.8
     - -45.8 to -43.9
     - -48.8 to -47.7
   * - Settling after RANGE rises / falls (ns)
     - 64.1 / 80.7
     - 79.7 / 104.9
     - 66.8 / 88.5
     - 51.3 / 63.3
   * - Rail overshoot (%)
     - 14.2
     - 10.9
     - 12.4
     - 17.2
   * - Start-up (ns)
     - 219
     - 276
     - 258
     - 179

The same run holds the storage charge of CD, CR and CF over each bench's
window under 0.5 % of the supply's charge (worst 0.40 % in the power bench at
ss_hot, 2.480 GHz), so no figure above is read on a settling transient.

4. Model
========

4.1 Equations
-------------

The Python model (``orma/model.py``) maps the rail voltage, RANGE, the
switches' on-resistance, the inductors' Q and the channel to output power and
harmonics, and maps supply ripple to AM and PM sidebands. SW is a trapezoid
between ground and the rail with the duty, the non-overlap and the edge times
of the switching stage. Each harmonic drives the on-resistance (MH's for the
duty and ML's for the rest) in series with the impedance that orma_match
presents at that harmonic, and the match's transfer gives the antenna's
harmonics. The rail current is the current that flows while MH is on plus the
charge of SW's capacitance, and the rail is solved against the follower's
load line, so a change of the match changes the rail. The AM path adds the
rail's ripple and the on-resistance's response to VDDD. The PM path is the
pre-driver's delay against VDDD and the rail. Both are carried as complex
phasors, so the two sidebands differ.

Every parameter comes from block runs that the model's benches make at the
same corner on the same cells as the transistor benches: the follower's load
line, the filter's resistance, the match's element values and Q, and the
switching stage at a forced rail and VDDD. The stage runs are made at
2.441 GHz, and the equations carry the channel. The delay's and the rail
current's responses to VDDD and to the rail come from 140 ns stage runs with
a 20 mV step, because the pre-driver's bias follows VDDD with a time constant
of 20 to 30 ns. The rail's transfer from VDD and its impedance come from an
AC run.

4.2 Model against transistors
-----------------------------

The bench ``model`` runs the whole circuit on transistors at each corner and
band edge beside the model: output power in both ranges and the ripple spur
in the high range, each at both carrier levels. The errors below are the
largest over both ranges and both levels (output power) and over both levels
(worse sideband). Figures are from the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Carrier (GHz)
     - Output power error (dB)
     - Spur, model / transistors, 0.4 V (dBc)
     - Spur, model / transistors, 0.2 V (dBc)
     - Spur error (dB)
   * - tt
     - 2.402
     - 0.15
     - -47.9 / -47.2
     - -47.8 / -47.8
     - 0.78
   * - tt
     - 2.480
     - 0.16
     - -47.7 / -47.2
     - -47.6 / -48.2
     - 0.63
   * - ss_hot
     - 2.402
     - 0.59
     - -46.1 / -45.7
     - -44.4 / -43.7
     - 0.71
   * - ss_hot
     - 2.480
     - 0.51
     - -45.9 / -45.9
     - -44.3 / -43.0
     - 1.30
   * - ss_cold
     - 2.402
     - 0.21
     - -46.0 / -45.5
     - -45.5 / -44.5
     - 0.97
   * - ss_cold
     - 2.480
     - 0.16
     - -45.8 / -45.7
     - -45.3 / -44.0
     - 1.27
   * - ff_cold
     - 2.402
     - 0.21
     - -49.1 / -48.7
     - -47.6 / -47.6
     - 0.42
   * - ff_cold
     - 2.480
     - 0.18
     - -49.0 / -48.6
     - -47.4 / -47.8
     - 0.45

Both rows hold at every corner and band edge: the output-power error is at
most 0.59 dB against 1 dB, and the spur error at most 1.30 dB against 2 dB. The model reads the output
power of the high range 0.3 to 0.6 dB low at ss_hot. The transistor runs are
the power and ripple benches' decks with shorter windows (40 ns of output
power after 20 ns, two ripple periods after 100 ns of lead); their storage
charge is at most 0.46 % (ff_cold, 2.480 GHz).

4.3 Forty channels
------------------

The bench ``prediction`` gives output power, H2 and H3 on all 40 BLE channels
(2.402 to 2.480 GHz in 2 MHz steps) at each corner and both carrier levels,
and the project rows prediction_pout_high and prediction_pout_low hold every
one to the specification's windows. The table gives the range over the
channels and both levels.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - High range (dBm)
     - Worst H2 / H3, high (dBc)
     - Low range (dBm)
     - Worst H2 / H3, low (dBc)
   * - tt
     - -9.71 to -9.60
     - -32.7 / -41.8
     - -20.14 to -19.91
     - -41.7 / -39.8
   * - ss_hot
     - -11.44 to -10.88
     - -29.5 / -45.8
     - -20.67 to -20.59
     - -39.0 / -41.5
   * - ss_cold
     - -10.77 to -10.36
     - -31.9 / -43.8
     - -20.59 to -20.47
     - -35.4 / -41.6
   * - ff_cold
     - -9.23 to -9.16
     - -32.1 / -39.6
     - -19.78 to -19.46
     - -42.3 / -38.4

.. image:: channels.png
   :alt: Output power against channel, model lines and transistor points

The model's worst H2 in the high range lies 2.3 to 3.5 dB above the
transistors' worst at the band edges (section 3.2), so it errs on the safe
side for the harmonic rows.

4.4 Ripple and noise
--------------------

The model gives the sidebands against ripple frequency from 1 to 50 MHz, with
20 mV peak on VDD in the high range at 2.480 GHz (model bench, CI run). Below
about 3 MHz the VDDD filter passes most of the ripple, and the slow corners
miss -40 dBc.

.. image:: ripple.png
   :alt: Worse sideband against ripple frequency

The table sets the model's worse sideband beside the transistor sweep of
README section 4.7 (``make ripple-sweep``, extracted core, 2.480 GHz), each at
0.4 V / 0.2 V carrier. The two agree within 2.5 dB, the largest gap being at
ss_hot with a 0.2 V carrier at 30 MHz. The model bench's own transistor runs
at 10 MHz (section 4.2) agree with the sweep within 0.2 dB.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - 1 MHz, model / sweep (dBc)
     - 3 MHz, model / sweep (dBc)
     - 10 MHz, model / sweep (dBc)
     - 30 MHz, model / sweep (dBc)
   * - tt
     - -42.4 / -40.2, -41.6 / -39.7
     - -44.3 / -42.8, -43.3 / -42.1
     - -47.7 / -47.6, -47.3 / -48.3
     - -53.7 / -52.3, -53.5 / -52.7
   * - ss_hot
     - -36.4 / -34.1, -37.7 / -35.3
     - -38.9 / -37.6, -40.4 / -38.5
     - -45.9 / -44.3, -45.9 / -42.8
     - -53.3 / -49.8, -53.0 / -47.3
   * - ss_cold
     - -37.3 / -35.4, -37.3 / -35.3
     - -39.7 / -38.7, -40.1 / -38.5
     - -45.8 / -45.3, -45.8 / -43.9
     - -53.4 / -50.4, -52.5 / -48.7
   * - ff_cold
     - -45.7 / -42.8, -44.7 / -42.6
     - -46.8 / -44.3, -45.9 / -43.9
     - -49.0 / -47.4, -48.6 / -47.9
     - -53.8 / -52.1, -53.8 / -53.7

Each cell gives the model's pair first and the sweep's second.

The rail's noise from ``.noise`` (follower, replica, divider and gate filter),
integrated from 1 kHz to 1 MHz and turned into AM sidebands, gives -76.9 to
-74.3 dBc in a BLE channel (prediction bench, CI run, both sides together). This is
an estimate: ngspice has no periodic noise analysis, so it is not a figure of
the switching circuit.

4.5 Planted fault
-----------------

CM at ten times its value (tests/faults/cm_10x.patch, ten plates in
parallel) leaves the switch about 27 + j18 ohm instead of 129 ohm at
2.441 GHz. The model reads the match from its simulation, so its predicted
output power falls to -31.3 to -23.9 dBm in the high range and -39.7 to
-31.9 dBm in the low range over the four corners, and the row
prediction_pout_high catches the fault in the CI run.

5. Crossed corners
==================

The power bench at both band edges and the ripple bench at 2.480 GHz were run
at ten crossed corners, inside the specification's ranges but outside the
locked corners (``make crossed``, run of 2026-12-20 on this circuit, extracted
core, README section 4.6). Each range covers both band edges and both carrier
levels.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 12 12 12

   * - Corner
     - High range (dBm)
     - Low range (dBm)
     - Worst H2 / H3 (dBc)
     - Supply (mW)
     - Spur (dBc)
     - Storage (%)
   * - ff_hot_lv
     - -10.01 to -9.88
     - -19.92 to -19.77
     - -32.4 / -39.6
     - 2.47
     - -46.1
     - 0.07
   * - ss_cold_hv
     - -9.43 to -9.38
     - -20.14 to -19.94
     - -38.0 / -41.1
     - 3.35
     - -48.0
     - 0.23
   * - sf_hot_lv
     - -10.34 to -10.21
     - -20.18 to -20.06
     - -34.6 / -41.4
     - 2.30
     - -45.7
     - 0.07
   * - sf_cold_hv
     - -9.26 to -9.26
     - -19.82 to -19.59
     - -39.3 / -40.2
     - 3.50
     - -48.3
     - 0.08
   * - fs_hot_lv
     - -10.41 to -10.14
     - -20.28 to -20.21
     - -30.2 / -40.5
     - 2.32
     - -45.7
     - 0.41
   * - fs_cold_hv
     - -9.29 to -9.25
     - -19.88 to -19.66
     - -34.8 / -39.7
     - 3.49
     - -48.0
     - 0.13
   * - ss_bcs_hot
     - -10.68 to -10.45
     - -19.95 to -19.93
     - -32.0 / -40.5
     - 2.22
     - -44.0
     - 0.18
   * - ss_bcs_cold
     - -10.47 to -10.33
     - -19.99 to -19.95
     - -31.1 / -40.3
     - 2.21
     - -43.9
     - 0.16
   * - ff_wcs_cold
     - -9.28 to -9.24
     - -20.26 to -19.91
     - -35.5 / -40.9
     - 3.66
     - -49.0
     - 0.09
   * - ff_wcs_hot
     - -9.53 to -9.49
     - -20.54 to -20.07
     - -34.2 / -41.2
     - 3.73
     - -49.0
     - 0.08

Every crossed corner meets the output-power, harmonic, spur and storage
limits. The supply power is given for reference, since the specification
holds it at the typical corner. The range, stability, start-up and pause
benches and the model were not run at the crossed corners.

6. Application circuit
======================

The match sits outside the drawn core: L1 and CB in series from SW to M, CM
from M to ground, and L2 from M to the antenna. The values below are those of
circuits/orma_match.spice, read back from the simulated network by the
prediction bench at tt; the inductors are lumped with a series resistance
that gives a Q of 10 at 2.441 GHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Element
     - Value
     - Note
   * - L1
     - 17 nH, Q 10.0
     - series resistance 26.1 ohm; with CB it rejects 2fc by 15 to 19 dB
   * - CB
     - 0.280 pF at tt
     - MIM, 13.6 um square; 0.252 pF at ff_cold and 0.307 pF at ss corners
   * - CM
     - 0.746 pF at tt
     - MIM, 22.25 um square; 0.672 to 0.821 pF over the capacitor corners
   * - L2
     - 3.6 nH, Q 10.0
     - series resistance 5.52 ohm

At 2.441 GHz the match presents 129.0 - j0.1 ohm at SW at tt, 121.6 + j11.0
ohm at the ss corners and 134.3 - j13.7 ohm at ff_cold (prediction bench).
RFIN is driven from a 50 ohm source, VREF through 1 kohm from a 0.600 V
reference, and RANGE from a CMOS level through 1 kohm in every bench.

7. Layout
=========

The core is drawn by a short script (``layout/orma_core.py``) and measures
394 um by 158 um (62,276 um2). It passes the kit's KLayout DRC deck with no
error and matches its schematic in LVS (``signoff run signoff/orma_core.toml``,
CI run of 2026-12-20); antenna and density rules are not run. README section
4.5 lists the matching that is drawn.

.. image:: layout.png
   :alt: Layout of orma_core

8. Open items
=============

Two project cases stand open in ``signoff/pending``. The steady-state supply
power at tt on the schematic is 2.84 mW against the 2.7 mW aimed at before
drawing (the extracted core reads 2.87 mW against the specification's
3.0 mW). With 20 mV of ripple at 1 MHz the worse sideband reaches -35.3 dBc
at ss_hot with a 0.2 V carrier, and -38.5 dBc at 3 MHz, against -40 dBc,
after three recorded attempts to lower the pre-driver's delay slope (README
section 4.7). The stretch goals for efficiency and for a -50 dBc spur are
missed (section 3.1). The range, stability, start-up and pause benches and the
model were not run at the crossed corners.
