# ORMA class-D driver

ORMA is the output driver of a Bluetooth Low Energy transmitter on IHP SG13G2. It puts -20 dBm or -10 dBm of a 2.402 to 2.480 GHz carrier into a 50 ohm antenna, chosen by the RANGE pin, from a 1.2 V supply that it shares with a digital baseband. The switch node toggles between ground and a low rail, and a lumped match raises the antenna's 50 ohm to about 129 ohm at the switch, so a small output comes from full-swing switches. The rail is an open-loop NMOS source follower whose gate is set from the bench reference and RANGE, so output power does not follow the supply. The core (pre-driver, switches, follower and rail capacitor) is drawn by a short gdstk script, and every row below is judged on its extracted layout.

## 1 Block diagram

```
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
```

The blocks are hand-written SPICE subcircuits in `circuits/`. The drawn core `orma_core` holds the pre-driver with its local decoupling CDEC, the switches, the follower with its replica, and the rail capacitor. `orma_filter`, `orma_bias` and `orma_match` stay schematic.

| Block | File | Contents |
|---|---|---|
| orma_filter | circuits/orma_filter.spice | VDDD filter, RD and CD (3.8 nF of inverted PMOS gate) |
| orma_predriver | circuits/orma_predriver.spice | split-gate input stage, GH and GL drivers, CDEC (14.7 pF), replica decoupling |
| orma_switch | circuits/orma_switch.spice | MH and ML, NMOS totem pole |
| orma_follower | circuits/orma_follower.spice | MF, replica MR, rail capacitor CR, bleeder RBL |
| orma_core | circuits/orma_core.spice, layout/orma_core.py | the three blocks above, drawn |
| orma_bias | circuits/orma_bias.spice | divider, tap switches, RANGE buffer, IR source and sink, RF and CF |
| orma_match | circuits/orma_match.spice | L1 and CB in series, CM to ground, L2 to the antenna (Q = 10 inductors) |
| orma | circuits/orma.spice | top level, with the estimated wire loads outside the core in circuits/orma_wires.spice |

## 2 Results

The figures below come from the CI run of 2026-12-20 (`.ci/run`, which runs `signoff run signoff/orma.toml`), on the extracted core with the schematic orma_filter, orma_bias and orma_match and the estimated wire loads outside the core. No figure is from the model, which is not built. Each row holds at the four corners tt (1.20 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), at both band edges where the row says so, and at both carrier levels (0.4 V and 0.2 V peak). The worst figure is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, output power, high range, 2.441 GHz, tt | -12 to -8 dBm | -9.58 dBm (from -9.64 to -9.58) | tt | met |
| function, the same at every corner | -12 to -8 dBm | -9.15 dBm (from -10.84 to -9.15) | ff_cold | met |
| pout_high, output power, high range | -12 to -8 dBm | -10.9 dBm (from -10.89 to -9.14) | ss_hot 2.480 GHz | met |
| pout_low, output power, low range | -22 to -18 dBm | -19.3 dBm (from -20.63 to -19.33) | ff_cold 2.402 GHz | met |
| h2_high, second harmonic, high range | at most -25 dBc | -31.8 dBc | ss_hot 2.480 GHz | met |
| h3_high, third harmonic, high range | at most -25 dBc | -40.2 dBc | ff_cold 2.402 GHz | met |
| h2_low, second harmonic, low range | at most -25 dBc | -38.3 dBc | ss_cold 2.402 GHz | met |
| h3_low, third harmonic, low range | at most -25 dBc | -38.8 dBc | ff_cold 2.402 GHz | met |
| psupply, supply power, high range, tt only | at most 3.0 mW | 2.87 mW | tt 2.480 GHz | met |
| spur, worse sideband with 20 mV at 10 MHz on VDD | at most -40 dBc | -42.8 dBc | ss_hot 2.480 GHz | met |
| settle_up, range change, RANGE rising | at most 200 ns | 79.7 ns | ss_hot 2.402 GHz | met |
| settle_down, range change, RANGE falling | at most 200 ns | 105 ns | ss_hot 2.480 GHz | met |
| pout_low_mc, 10 mismatch samples at tt | -22 to -18 dBm | -19.6 dBm (from -20.25 to -19.55) | tt sample 8 | met |
| h2_high_mc, 10 mismatch samples at tt | at most -25 dBc | -32.9 dBc | tt sample 4 | met |
| stability, rail overshoot after a 50 uA step | at most 20% | 17.2 % | ff_cold | met |
| startup, within 1 dB of final power after the ramp | at most 1000 ns | 276 ns | ss_hot | met |
| power_storage (project), storage charge over the power window | at most 0.5% | 0.4 % | ss_hot 2.480 GHz | met |
| ripple_storage (project), the same over the ripple window | at most 0.5% | 0.0666 % | ss_hot 2.480 GHz | met |
| range_storage (project), the same before the first RANGE edge | at most 0.5% | 0.202 % | ff_cold 2.480 GHz | met |
| stability_storage (project), the same before the load step | at most 0.5% | 0.137 % | ff_cold | met |
| pause_settle (project), within 1 dB of final after the carrier returns | at most 200 ns | 13.3 ns | ss_hot | met |
| model_pout, model against transistors | at most 1 dB | not measured | | open, no model yet |
| model_spur, model against transistors | at most 2 dB | not measured | | open, no model yet |

The stretch rows gate nothing and are missed: efficiency reads 3.84% at tt against 10%, and spur_stretch -42.8 dBc at ss_hot and 2.480 GHz against -50 dBc. The storage rows hold, but power_storage reads 0.40% at ss_hot against its 0.5%.

The planted fault `sink_4x` (tests/faults/sink_4x.patch, the IR sink of orma_bias at four times its width) fails the function row in the same run, and `missing_via` fails LVS in `signoff/orma_core.toml`. The verdicts were: SIGNOFF OPEN orma and SIGNOFF PASS orma_core. ORMA is not signed off while the model rows stand open.

The plots below come from the same run at tt, on the extracted core.

![Output spectrum](doc/spectrum.png)

![Range change](doc/range.png)

## 3 Ports

The ports of the top cell `orma` are listed below.

| Port | Direction | Level |
|---|---|---|
| RFIN | input | carrier sine, 2.402 to 2.480 GHz, 0.4 V peak open-circuit behind 50 ohm; works from 0.2 V peak |
| RANGE | input | 1.2 V CMOS; high selects -10 dBm, low selects -20 dBm |
| VREF | input | 0.600 V through 1 kohm; the IP draws at most 20 uA |
| ANT | output | 50 ohm antenna, no DC path to the switch |
| VDD, VSS | supply | 1.08 to 1.32 V |

## 4 Verification

### 4.1 Set-up

Two commands set up a fresh machine and do all the work. The first runs the main job, the sign-off of every configuration; the second passes the tests of the measurement code and the finger merge.

```
make signoff
make test
```

Both create a Python environment in `.venv` with the packages of `requirements.txt` (numpy, matplotlib and gdstk). `make signoff` builds the sizing tables, draws the core, extracts and merges it, and runs `signoff run` on `signoff/orma.toml` and `signoff/orma_core.toml`. The project needs ngspice 45 with OSDI, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is a required tool: the project writes no check of its own for what it judges. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. CI (`.ci/run`) builds everything, runs `make test` and `make extract`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

### 4.2 Benches

Every whole-circuit bench is a plain ngspice deck in `benches/` that instantiates `orma`. The carrier comes through 50 ohm with 0.4 V peak open-circuit at `{fc}` (2.441 GHz unless a row sets the band edges), VDD from `{vdd}`, VREF from `{vref}` and RANGE each through 1 kohm, and the antenna is 50 ohm. Figures are computed by `orma/post.py` from the records that each deck writes, with the measurement code of `orma/measure.py`.

| Bench | What it does | Simulated time |
|---|---|---|
| power | both ranges, each at 0.4 V and at 0.2 V carrier; output power, H2, H3, supply power and current, efficiency, storage charge | 4 x (2 x 10 ns + 200 ns) |
| ripple | high range with 20 mV peak at 10 MHz on VDD, at 0.4 V and 0.2 V carrier; both sidebands and the worse, rail and VDDD ripple, storage charge | 2 x (2 x 10 ns + 460 ns) |
| range | RANGE falls at 100 ns and rises at 550 ns with 1 ns edges; time to within 1 dB of the final output power, storage charge before the first edge | 2 x 10 ns + 1000 ns |
| stability | 50 uA drawn from RAIL from 150 ns to 275 ns, carrier running; overshoot of the rail averaged over whole carrier periods, storage charge before the step | 2 x 10 ns + 400 ns |
| pause | high range, the carrier stops from 50 ns to 350 ns and resumes; time to within 1 dB of the final output power after it returns, supply current while it is absent | 2 x 10 ns + 600 ns |
| startup | VDD, VREF and RANGE ramp from zero in 100 ns, no .ic; time to within 1 dB of the final output power | 1500 ns |

Every bench but startup starts from the loaded state at its corner. Two 10 ns runs hold VDDD and RAIL through 0.1 ohm at two levels, the mean holding current is zero at the loaded value, and one secant step on it gives the .ic of the measuring run, in which the holding sources are open. FG needs no start, since no DC flows in RF. Each bench prints `storage_pct`, the charge that CD, CR and CF give or take over its window (each node's change of cycle-averaged voltage times its design capacitance, added by magnitude) as a share of the charge drawn from the supply, and the project's rows power_storage, ripple_storage, range_storage and stability_storage hold it to 0.5%. A fixed start 6 mV off the loaded VDDD reads 1.7 to 2.8% (`--at steady=0` keeps the old start). In the power, ripple, stability and pause benches RANGE is a static level, since the port is static and asynchronous to the carrier; the range and startup benches give it edges. The power and ripple benches print every figure once for each carrier level under the same name, so each row is judged on the worse of 0.4 V and 0.2 V. The drawn core's netlist is flat, so the benches measure through nets and ports only, and the power bench prints the total supply current without the follower's share.

The block benches in `benches/blocks/` are not bound to rows and run on the schematic. `make blocks` runs them at the four corners and writes `build/blocks.txt`. `benches/core.sp` is the core's own bench in `signoff/orma_core.toml`.

### 4.3 Tests

`make test` runs `tests/test_measure.py` on known signals from `tests/cases/`: power and harmonics of a tone, a halved amplitude, sidebands at -40 and -46 dBc in both orders, swapped sidebands, AM and PM in quadrature and in phase, a rail step with 2.44 GHz ripple and a known overshoot, power settling after a step, the storage charge of known slopes and of opposite charges in both orders, the pause figures, the sweep table with a failed run, and garbled, short, missing and non-finite records, which must fail. `tests/test_merge.py` checks the finger merge on a small netlist: fingers in both drain and source orders merge with summed sizes, another length stays apart, capacitors and resistors survive, and a garbled line or a missing file fails. No case is a listed miss.

### 4.4 Block figures

The block benches were run with `make blocks` (`signoff sim signoff/orma.toml predriver input switch rail --corner tt,ss_hot,ss_cold,ff_cold`) on 2026-12-20, on the final sizes. They instantiate the schematic blocks (orma_filter, orma_predriver, orma_switch, orma_match, orma_follower, orma_bias), not the extracted core, and carry no wire loads. The pre-driver bench drives the pre-driver from 0.4 V at 2.441 GHz into orma_switch and orma_match with the rail held at 0.36 V; the input bench does the same at 0.2 V and 2.480 GHz. The budgets are the plan's. The PM estimate is the pre-driver bench's formula from S after the filter, not a transistor figure of the whole circuit (section 4.7 gives those).

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| S after the VDDD filter (ps/V) | 8.4 | 12.3 | 12.9 | 6.2 | at most 30 |
| raw delay slope against VDDD (ps/V) | -41 | -64 | -69 | -28 |  |
| PM sideband estimate, 20 mV at 1 MHz (dBc) | -44.9 | -41.2 | -40.6 | -48.0 |  |
| VDDD drop (mV) | 32 | 29 | 29 | 37 | at most 40 |
| pre-driver power (mW) | 1.98 | 1.46 | 1.47 | 2.66 | 1.1 at tt |
| idle current, carrier absent (mA) | 1.33 | 0.86 | 0.78 | 1.89 |  |
| channel overlap of MH and ML (fC a period) | 1.7 | 0.2 | 0.0 | 5.6 |  |
| channel gap (ps) | 9 | 8 | 15 | 3 |  |
| duty of GH (%) | 48.5 | 47.8 | 49.1 | 48.2 | 45 to 55 |
| duty of GL (%) | 44.7 | 43.0 | 43.6 | 46.1 | 45 to 55 |
| GH fall / rise (ps) | 32 / 44 | 41 / 57 | 39 / 52 | 29 / 40 |  |
| GL fall / rise (ps) | 20 / 42 | 23 / 50 | 20 / 45 | 18 / 36 |  |
| carrier on bn / bp (mV pp) | 3.1 / 3.5 | 2.0 / 3.0 | 2.0 / 3.2 | 4.2 / 4.9 |  |
| input bench, GH / GL swing (V) | 1.13 / 1.15 | 0.99 / 1.02 | 1.02 / 1.03 | 1.26 / 1.28 |  |
| input bench, duty of GH / GL (%) | 46.9 / 44.3 | 46.1 / 42.8 | 49.0 / 43.5 | 46.4 / 45.5 | 45 to 55 |
| MH / ML on-resistance (ohm) | 7.9 / 16.8 | 19.6 / 23.3 | 23.3 / 21.1 | 4.6 / 14.1 | at most 0.2 x 122 = 24.4 |
| switch-node capacitance (fF) | 217 | 210 | 210 | 223 | at most 150 |
| impedance at SW (ohm, degrees) | 129.0, -0.1 | 122.1, 5.1 | 122.1, 5.1 | 135.0, -5.8 | 120 to 170, within 15 |
| rejection of 2fc / 3fc (dB) | 17.2 / 31.1 | 18.9 / 32.3 | 18.9 / 32.3 | 15.2 / 29.6 |  |
| rail, high / low range (V) | 0.369 / 0.113 | 0.351 / 0.107 | 0.349 / 0.103 | 0.382 / 0.120 |  |
| IR, high / low range (uA) | 51.9 / 16.2 | 44.1 / 14.0 | 43.8 / 13.4 | 60.3 / 19.0 |  |
| current from VREF (uA) | 17.1 | 15.7 | 16.1 | 18.9 | at most 20 |
| IR density against MF (%) | -3.7 | -13.9 | -14.1 | +8.3 | within 20 |
| gate time constant, formula / measured pole (ns) | 18.1 / 34.4 | 23.0 / 45.3 | 22.1 / 36.6 | 14.5 / 27.2 | at most 35 |
| rail ripple, 20 mV at 10 MHz on VDD (mV) | 1.14 | 1.44 | 1.46 | 1.08 | at most 1 |

The pre-driver power, GL's duty at every corner but ff_cold, the switch-node capacitance, the measured gate pole at ss_hot and ss_cold, and the rail ripple miss the plan's block budgets. GH's and GL's duties, read at half of VDDD, add to 91 to 94% of the period, and the rest is time in which both gates are below half of VDDD; the non-overlap itself is timed on the channel currents of MH and ML (overlap and gap above, design review R3-4). The rows that these budgets serve are met on the extracted core (section 2), and doc/design_notes.rst gives the causes (notes 1.4, 2.13, 2.16, 3.2 and 3.4).


### 4.5 Layout

The core is drawn by `layout/orma_core.py` (`make layout`) into `build/layout/orma_core.gds`, which is never committed. The kit's PCells are generated by KLayout one at a time (`layout/pcells.py`), and the script places them on named rows and wires them by hand. The core measures 394 um by 158 um (62,276 um2), and Magic extracts 711 fF of wiring capacitance from it.

![Layout of orma_core](doc/layout.png)

The matching that the core needs is drawn as follows.

| Group | Arrangement |
|---|---|
| MF and MR | one row of 5 um by 1 um fingers in the order dummy, MF x5, MR, MF x10, MR, MF x5, dummy, all in one orientation |
| drivers | each NMOS and PMOS pair is a mirror image about the pair's axis, with its split gates on tracks side by side |
| GH and GL | routes of 58.6 um and 50.1 um from the drivers to MH and ML |
| RAIL, SW, VSS | wide buses along the switch and follower rows |
| CR and CDEC | a grid of large MIM plates (five of 73 um for CR, two of 70 um for CDEC) beside the devices |

`signoff/orma_core.toml` judges the core alone at its own corners (tt at 1.20 V and 27 C, ss at 1.08 V and 70 C, ff at 1.32 V and 0 C): zero DRC errors with the kit's KLayout deck, an LVS match, and the row core_swing (SW swings at least 150 mV into 700 ohm) on the extracted core. Its planted fault `missing_via` (tests/faults/missing_via.patch) leaves out the Via1 row of ML's gate, and LVS catches it. Antenna and density rules are not run.

`make extract` runs `signoff extract` and `layout/merge.py`, which merges the 113 MOS lines of Magic's flat netlist into 15, one for each device (summed widths, fingers, areas and perimeters), and keeps every capacitor. The orma_core cell of `signoff/orma.toml` names that netlist as its `extracted` netlist, so every row of that configuration runs on the drawn core. Each run's `cells.spice` opens with `* orma_core, extracted by the project`, and the deck holds no schematic copy of orma_core. Inside the core the estimated wire loads are dropped; the routes to SW's pad and from CF to FG keep theirs.


### 4.6 Crossed corners

`make crossed` runs the block benches, the power bench at both band edges and the ripple bench at the crossed corners of `signoff/crossed/orma_crossed.toml`, which sit inside the specification's ranges but outside the locked corners: ff at 1.08 V and 70 C with best-case resistors and capacitors, ss at 1.32 V and 0 C with worst-case ones, sf and fs each at 1.08 V and 70 C and at 1.32 V and 0 C, ss with best-case resistors and capacitors at 1.08 V and both 70 C and 0 C, and ff with worst-case ones at 1.32 V and both 0 C and 70 C. The configuration holds no rows and is not run in CI. The target has not been run on this circuit, so no crossed-corner figure is given here; it stands in `signoff/pending`.


### 4.7 Ripple frequency

`make ripple-sweep` runs the ripple bench at 1, 3, 10 and 30 MHz at the four locked corners, from the loaded start and over at least two ripple periods (`fripple` and `window` are deck parameters), and writes `build/ripple_sweep.txt`, failed runs included. `SWEEP_FC` sets the band edges. A 1 MHz case takes over 30 minutes of one core on a loaded machine. On this circuit only the 1 MHz case at the two slow corners and 2.480 GHz was run (`signoff sim signoff/orma.toml ripple --corner ss_hot,ss_cold --at fripple=1e6 --at fc=2.480e9`), on the extracted core. The table gives its figures, and the 10 MHz figures at every corner are in section 2.

| Corner | Carrier | Ripple | Lower sideband | Upper sideband | Worse |
|---|---|---|---|---|---|
| ss_hot | 0.4 V, 2.480 GHz | 1 MHz | -37.7 dBc | -38.1 dBc | -37.7 dBc |
| ss_cold | 0.4 V, 2.480 GHz | 1 MHz | -37.3 dBc | -37.7 dBc | -37.3 dBc |

Both miss the -40 dBc that the 10 MHz row asks for, almost wholly through phase modulation: the VDDD filter passes 17.4 mV of the 20 mV at 1 MHz, and the rail carries 0.8 to 0.9 mV. The 0.2 V half of each run did not finish within the 30 minutes that signoff then allowed a run, so it gave no figure; the ripple bench now has 90 minutes.

The other frequencies and the tt and ff_cold corners were not run on this circuit. The sweep and the 1 MHz case stand in `signoff/pending`.


### 4.8 Run times

The whole of CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 3472 s, of which the spec check of `signoff/orma.toml` took 2977 s, its planted fault 318 s, and `signoff/orma_core.toml` 126 s. Two 1 MHz ripple runs and one schematic power run shared the machine for its first half hour, so the figure is higher than on an idle machine. It is over the 30 minutes aimed at. Most of the time goes to the power bench, which runs 22 times (three carrier frequencies at four corners and ten mismatch samples), each near 4.5 minutes on a loaded machine. The drawing, extraction and merge take about 10 s, DRC 20 to 30 s and LVS 4 s.


## 5 Open items

`signoff/pending` lists what is not met or not built, and CI prints it. The model rows and the model's planted fault (CM at ten times its value) are open because the Python model is not built. The crossed corners and the ripple sweep other than the two 1 MHz cases were not run on this circuit. Before drawing, the steady-state supply power at tt was aimed at 2.7 mW on the schematic; the final schematic reads 2.84 mW at 2.480 GHz (`signoff sim signoff/orma.toml power --corner tt --at fc=2.480e9 --schematic`, with no wire loads inside the core), because the input stage, the GLB stage and the GH coupling plates grew back for the drawn core (design notes 5.6 and 5.7), and the extracted core's own figure is in section 2. The measurement and merge tests have no listed misses.

