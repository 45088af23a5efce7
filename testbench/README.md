# ORMA testbench for plain ngspice

`orma_en_tb.sp` simulates the seven-pin cell `orma_en` of `circuits/orma.spice` in ngspice alone. It needs neither signoff nor Python. It prints the supply current in each state, the output power at ANT in both ranges and the large-signal input impedance of RFIN at the three channels 2.402, 2.441 and 2.480 GHz.

## 1 Running

The deck was written for ngspice 45 with OSDI and the IHP SG13G2 kit, whose installation `PDK_ROOT` must name. From this folder:

```
ngspice -b orma_en_tb.sp
```

The deck reads the models and the OSDI files from `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice`, loads the OSDI files with `pre_osdi` in its own control block and runs in one thread. A run takes about 4 minutes of one core at tt. The records of each state (`wrdata`, see section 4) and `states.txt` are written to the folder where ngspice runs.

The corner and the core come from `corner.inc`. ngspice looks for it in the folder where it runs before the folder of the deck, so the `corner.inc` beside the deck (typical corner, schematic core) is used unless the run folder holds its own. The include path `../circuits/orma.spice` is resolved the same way, so the deck must stay in `testbench/` or the path must be changed when it is copied elsewhere.

`make testbench` runs the deck at the four locked corners of `signoff/orma.limits.toml`, each in `build/testbench/CORNER` with a `corner.inc` written by `python3 -m orma.testbench header`. Three runs share the machine at a time (`TB_JOBS`). `CORE=extracted` simulates the merged extracted core `build/layout/orma_core.merged.spice`, which is the default once that file exists, and `CORE=schematic` simulates `circuits/orma_core.spice`. The target then checks every printed figure against the run's own records and writes the table to `build/testbench.txt`. A missing model or OSDI file, a failed ngspice run, a failed `meas`, a missing or garbled figure, or a figure that disagrees with its record fails the target.

The extracted core is included by `corner.inc` ahead of `circuits/orma.spice`. ngspice keeps the first definition of a subcircuit and ignores a later one with the warning `redefinition of .subckt orma_core, ignored`. The deck prints which core it simulated, and the table checks that this warning is present exactly when the extracted core was asked for.

## 2 Sources and loads

Every pin is driven through a source impedance, as the table lists.

| Pin | Source or load |
|---|---|
| VDD | 1.20 V at tt, the corner's supply elsewhere |
| VSS | ground |
| RFIN | sine of 0.4 V peak behind 50 ohm, absent (0 V behind 50 ohm) when the carrier is off |
| VREF | 0.6 V behind 1 kohm |
| RANGE | VDD (high range) or 0 V (low range) behind 1 kohm, 1 ns edges |
| EN | VDD or 0 V behind 1 kohm, 1 ns edges |
| ANT | 50 ohm to ground |

EN and RANGE hold their level from the start of each run. The parameters `ten` and `trange` place one toggle of each, with a 1 ns edge, and default to 1 s so that no toggle falls inside a run. An EN edge starts the soft start, which takes 0.7 to 1.7 us over the corners, and a RANGE edge moves the rail for about 100 ns. `benches/wake.sp` and `benches/range.sp` cover those transitions.

## 3 States

The deck runs nine states, each from its own start, as the table lists. All transients use a maximum step of 8 ps with `method=gear reltol=1e-4`, a tolerance ten times tighter than the sign-off benches' 1e-3.

| State | EN | RANGE | Carrier | Start | Run and window |
|---|---|---|---|---|---|
| standby | low | high | 0.4 V, 2.441 GHz | discharged storage (VDDD, RAIL and FG at 0 V) | 120 ns, last 96 periods |
| idle_high, idle_low | high | high, low | absent | operating point | 20 ns, last 10 ns |
| tx_high_2402, tx_high_2441, tx_high_2480 | high | high | 0.4 V | loaded start from two probes | 40 ns, last 48 periods |
| tx_low_2402, tx_low_2441, tx_low_2480 | high | low | 0.4 V | loaded start from two probes | 40 ns, last 48 periods |

In standby the supply current falls by about 2 nA with a 20 ns time constant while the carrier's coupling into the unpowered pre-driver settles, so the window starts after 80 ns. The deck prints how much the current changed from the first half of the window to the second. The idle states are DC, so their operating point is the settled state, and the 20 ns run from it shows that nothing oscillates.

VDDD sits behind CD (3.8 nF) and settles with a time constant near 80 ns. Each transmitting state therefore starts with two 20 ns probes from VDDD 45 mV and 30 mV under VDD. The change of VDDD's mean from one 8-period window to the next, at the end of a probe, is linear in the start, and a secant step finds the start at which it is zero. RAIL starts where the probes left it. The deck prints the start it used, how far VDDD, RAIL and FG moved across the window, and the current that CD took over the window as a share of I(VDD).

RAIL and FG still settle after the window, because a start of RAIL a few millivolts off its loaded value kicks FG through the follower's gate capacitance, and FG recovers with its filter's time constant of 20 to 30 ns. Longer runs from the same starts, at 2.441 GHz, measured the error that remains, as the table lists. Each figure is the last 48 periods of the long run less the window of `make testbench`, and the impedance column gives the magnitude of the difference.

| Corner, range | Run | I(VDD) | Output power | RFIN impedance |
|---|---|---|---|---|
| tt, low | 200 ns | +0.10 % | under 0.001 dB | 0.7 ohm |
| ss_hot, high | 240 ns | +0.56 % | +0.016 dB | 1.6 ohm |

## 4 Figures

Each figure is printed as `STATE.NAME = VALUE`, as the table lists. Currents are positive into the pin. Output power is the fundamental at ANT into 50 ohm, and the impedance is V(RFIN) over the current into RFIN at the carrier, both from a DFT over whole periods. Every mean and DFT is an average over the window, by `meas avg` on the simulator's own points.

| Name | Unit | States | Meaning |
|---|---|---|---|
| idd_na, idd_ma | nA, mA | all | mean current from VDD |
| iref_na, iref_ua | nA, uA | all | mean current from VREF |
| pout_dbm | dBm | standby, tx | power of the fundamental at ANT |
| zin_re_ohm, zin_im_ohm | ohm | tx | real and imaginary part of RFIN's impedance at the carrier |
| vddd_v, vddd_mv, rail_v, rail_mv, fg_v | V, mV | all | mean of the internal nodes VDDD, RAIL and FG |
| storage_pct | % | tx | CD's charge over the window against the supply's, signed |

Each state's record (`STATE.txt`) holds time, V(ANT), I(VDD), I(VREF), V(RFIN), I(VRF), VDDD, RAIL and FG from the run's saved stretch, and `states.txt` lists the record, carrier, range, level, EN and window of every state. `python3 -m orma.testbench check FOLDER` recomputes the figures from the records and stops on any that disagree.

## 5 Results

`make testbench` on the circuit of commit af7ac3a (2026-12-21, extracted core, schematic enable, filter, bias and match with the estimated wire loads) gave the figures below, taken from `build/testbench.txt`. An earlier run on commit 6d6aa1a, before four transistors of the off state were taken out, took 432 s of wall time and 872 s of CPU for the four corners, three at a time, and read within 0.5 nA, 0.001 mA and 0.3 ohm of these figures. Supply currents are from VDD alone, and each range gives the spread over its three channels.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Conditions | 1.20 V, 27 C | 1.08 V, 70 C | 1.08 V, 0 C | 1.32 V, 0 C |
| Supply current, standby (nA) | 35.49 | 25.42 | 0.79 | 105.36 |
| VREF current, standby (nA) | 6.47 | 11.60 | 0.36 | 6.68 |
| Output power, standby (dBm) | -68.8 | -67.8 | -68.1 | -69.2 |
| Supply current, idle, high / low range (mA) | 1.462 / 1.383 | 0.984 / 0.918 | 0.906 / 0.838 | 2.035 / 1.944 |
| Supply current, high range (mA) | 2.399 to 2.443 | 2.038 to 2.075 | 2.039 to 2.078 | 2.791 to 2.842 |
| Supply current, low range (mA) | 2.011 to 2.061 | 1.715 to 1.755 | 1.702 to 1.745 | 2.370 to 2.429 |
| Output power, high range (dBm) | -9.66 to -9.64 | -10.71 to -10.67 | -10.55 to -10.52 | -9.19 to -9.18 |
| Output power, low range (dBm) | -19.04 to -19.00 | -19.29 to -19.23 | -19.61 to -19.56 | -18.89 to -18.85 |
| RFIN impedance, 2.402 GHz (ohm) | 126.7 - j446.2 | 134.1 - j472.7 | 130.5 - j465.5 | 118.5 - j424.6 |
| RFIN impedance, 2.441 GHz (ohm) | 125.5 - j439.6 | 132.7 - j465.8 | 129.2 - j458.7 | 117.6 - j418.2 |
| RFIN impedance, 2.480 GHz (ohm) | 124.4 - j433.4 | 131.3 - j459.4 | 127.8 - j452.2 | 116.6 - j412.1 |

The impedances are the high range's. The low range's differ by at most 0.9 ohm, and at tt RFIN looks like 0.15 pF in series with 125 ohm. CD's charge over each transmitting window stayed under 0.12 % of the supply's. In standby the supply current changed by less than 0.07 nA between the halves of the window.