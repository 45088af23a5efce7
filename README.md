# ORMA class-D driver

ORMA is the output driver of a Bluetooth Low Energy transmitter on IHP SG13G2. It puts -20 dBm or -10 dBm of a 2.402 to 2.480 GHz carrier into a 50 ohm antenna, chosen by the RANGE pin, from a 1.2 V supply that it shares with a digital baseband. The switch node toggles between ground and a low rail, and a lumped match raises the antenna's 50 ohm to 114 to 133 ohm at the switch, so a small output comes from full-swing switches. The match's shunt element is a series trap tuned to the second harmonic, which holds H2 at the antenna far under the radio rules' restricted-band limit. The rail is an open-loop NMOS source follower whose gate is set from the bench reference and RANGE, so output power does not follow the supply. The core (pre-driver, switches, follower and rail capacitor) is drawn by a short gdstk script, and every row below is judged on its extracted layout. A Python model (`orma/model.py`), whose parameters come from block runs at each corner, predicts output power and harmonics on all 40 BLE channels and the supply-ripple sidebands, and is checked against the transistors in CI. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

```
 VDD --header--RD--+-- VDDD (orma_filter)              VDD --xsf (orma_enable)
                   CD, xdis                             |
 RFIN --CN/CP--[split-gate input]--[drivers, CDEC]--GH--- MH (drain RAIL)
 (50 ohm)                                        +-GL--- ML      |
                                                       SW --L1--CB-- M --L2-- ANT (50 ohm)
                                                                     |
                                                                     LT
                                                                     CM  (trap at 2fc)
 VREF --[divider, two taps]--TAP--MR (diode)--G--RF--FG--MF (drain VDD)--RAIL--CR, RBL
           IR source into G, matched IR sink out of TAP, IR = V(TAP)/RS
 RANGE --[two inverters]--tap switches
 EN --[inverter]--ENB; EN and ENB to the header, the clamps of RAIL, SW and FG, and the bias
```

The blocks are hand-written SPICE subcircuits in `circuits/`. The drawn core `orma_core` holds the pre-driver with its local decoupling CDEC, the switches, the follower with its replica, and the rail capacitor. `orma_enable`, `orma_filter`, `orma_bias` and `orma_match` stay schematic. With EN low, `orma_en` is in standby: the header is off and VDDD discharged, MF's drain is open, RAIL, SW and FG are held at VSS, the bias and its start-up kick are off and the reference divider is open at its foot. When EN rises the header's gate falls against a Miller capacitor, so CD charges at a set slope; at power-up with EN high the header closes at once.

| Block | File | Contents |
|---|---|---|
| orma_enable | circuits/orma_enable.spice | EN buffer, MF's drain switch xsf, clamps of RAIL and SW |
| orma_filter | circuits/orma_filter.spice | PMOS header with its soft start, RD, CD (3.8 nF of inverted PMOS gate) and the discharge switch |
| orma_predriver | circuits/orma_predriver.spice | split-gate input stage, GH and GL drivers, CDEC (14.7 pF), replica decoupling |
| orma_switch | circuits/orma_switch.spice | MH and ML, NMOS totem pole |
| orma_follower | circuits/orma_follower.spice | MF, replica MR, rail capacitor CR, bleeder RBL |
| orma_core | circuits/orma_core.spice, layout/orma_core.py | the three blocks above, drawn |
| orma_bias | circuits/orma_bias.spice | divider with its tracking foot XTRACK and its switch, tap switches, RANGE buffer, IR source and sink, RF and CF, standby switches |
| orma_match | circuits/orma_match.spice | L1 and CB in series, the trap LT and CM to ground, L2 to the antenna (Q = 10 inductors) |
| orma_en | circuits/orma.spice | top level with EN, with the estimated wire loads outside the core in circuits/orma_wires.spice |
| orma | circuits/orma.spice | the six-pin top level of the first release, orma_en with EN at VDD |

## 2 Results

The figures below come from the CI run of 2026-12-21 on commit 11e75e4 recorded in section 4.8 (`.ci/run`, which runs `signoff run signoff/orma.toml`), on the extracted core with the schematic orma_enable, orma_filter, orma_bias and orma_match and the estimated wire loads outside the core. The standby and wake rows run `orma_en`, and every other row runs `orma`, whose EN is tied to VDD. The model rows compare the Python model with short transistor runs of the same circuit, and the prediction rows hold the model's own output power; those figures come from the model. Each row holds at the four corners tt (1.20 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), at both band edges where the row says so, and at both carrier levels (0.4 V and 0.2 V peak). The worst figure is given with where it occurred. signoff's own table labels each row 'met on the schematic'; orma_filter, orma_bias and orma_match are schematic, and the orma_core in every deck of the run is the merged extracted netlist (its `cells.spice` holds one `.subckt orma_core`, under the line `* orma_core, extracted by the project`). The project's rows pout_low_floor and h2_high_dbm, h3_high_dbm hold the low range above the Bluetooth minimum output power (-20 dBm, reference thesis, Table 1.1) and the high range's harmonics 6 dB under the US radio rules' restricted-band limit at the second harmonic (500 uV/m at 3 m, -41.2 dBm EIRP).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, output power, high range, 2.441 GHz, tt | -12 to -8 dBm | -9.672 dBm (from -9.756 to -9.672) | tt | met |
| function, the same at every corner | -12 to -8 dBm | -11.16 dBm (from -11.16 to -9.222) | ss_hot | met |
| pout_high, output power, high range | -12 to -8 dBm | -11.24 dBm (from -11.24 to -9.223) | ss_hot 2.480 GHz | met |
| pout_low, output power, low range | -22 to -18 dBm | -18.68 dBm (from -19.74 to -18.68) | ff_cold 2.402 GHz | met |
| h2_high, second harmonic, high range | at most -25 dBc | -47.96 dBc | ss_hot 2.480 GHz | met |
| h3_high, third harmonic, high range | at most -25 dBc | -42.11 dBc | ff_cold 2.480 GHz | met |
| h2_low, second harmonic, low range | at most -25 dBc | -56.5 dBc | ss_cold 2.480 GHz | met |
| h3_low, third harmonic, low range | at most -25 dBc | -40.67 dBc | tt 2.480 GHz | met |
| psupply, supply power, high range, tt only | at most 3.0 mW | 2.943 mW | tt 2.480 GHz | met |
| spur, worse sideband with 20 mV at 10 MHz on VDD | at most -40 dBc | -42.65 dBc | ss_hot 2.480 GHz | met |
| settle_up, range change, RANGE rising | at most 200 ns | 72.21 ns | ss_hot 2.480 GHz | met |
| settle_down, range change, RANGE falling | at most 200 ns | 100.8 ns | ss_hot 2.402 GHz | met |
| pout_low_mc, 10 mismatch samples at tt | -22 to -18 dBm | -18.59 dBm (from -19.33 to -18.59) | tt sample 3 | met |
| h2_high_mc, 10 mismatch samples at tt | at most -25 dBc | -58.17 dBc | tt sample 8 | met |
| stability, rail overshoot after a 50 uA step | at most 20% | 17.46 % | ff_cold | met |
| startup, within 1 dB of final power after the ramp | at most 1000 ns | 287.8 ns | ss_hot | met |
| pout_low_floor (project), low range above the Bluetooth minimum | -20 to -18 dBm | -19.74 dBm (from -19.74 to -18.68) | ss_cold 2.480 GHz | met |
| pout_low_floor_mc (project), the same, 10 mismatch samples at tt | -20 to -18 dBm | -18.59 dBm (from -19.33 to -18.59) | tt sample 3 | met |
| h2_high_dbm (project), H2 at the antenna, high range | at most -47 dBm | -59.2 dBm | ss_hot 2.480 GHz | met |
| h3_high_dbm (project), H3 at the antenna, high range | at most -47 dBm | -51.34 dBm | ff_cold 2.480 GHz | met |
| h2_high_dbm_mc (project), the same, 10 mismatch samples at tt | at most -47 dBm | -68.05 dBm | tt sample 8 | met |
| h3_high_dbm_mc (project), H3 at the antenna, 10 mismatch samples at tt | at most -47 dBm | -52.02 dBm | tt sample 10 | met |
| power_storage (project), storage charge over the power window | at most 0.5% | 0.3715 % | ff_cold 2.480 GHz | met |
| ripple_storage (project), the same over the ripple window | at most 0.5% | 0.06074 % | ff_cold 2.402 GHz | met |
| range_storage (project), the same before the first RANGE edge | at most 0.5% | 0.2466 % | ss_hot 2.480 GHz | met |
| stability_storage (project), the same before the load step | at most 0.5% | 0.127 % | ff_cold | met |
| pause_settle (project), within 1 dB of final after the carrier returns | at most 200 ns | 13.01 ns | ss_hot | met |
| standby_tt (project), standby current from VDD and VREF, EN low, carrier at 0.4 V, tt | at most 100 nA | 41.91 nA | tt | met |
| standby (project), the same at every corner | at most 1000 nA | 112 nA | ff_cold | met |
| standby_pout (project), output in standby, carrier at 0.4 V | at most -60 dBm | -67.8 dBm | ss_hot | met |
| standby_drift (project), change of the standby current between the halves of its window | at most 5% | 0.1133 % | ss_cold | met |
| wake (project), within 1 dB of final output power after EN rises from standby | at most 2000 ns | 1681 ns | ss_cold | met |
| inrush (project), largest supply current during wake-up, averaged over a carrier period | at most 10 mA | 8.737 mA | ff_cold | met |
| wake_range (project), output power after wake-up in the range that RANGE selected in standby (high) | -12 to -8 dBm | -10.9 dBm (from -10.9 to -9.204) | ss_hot | met |
| wake_storage (project), storage charge over the wake bench's final window | at most 0.5% | 0.3223 % | ss_cold | met |
| shutdown (project), output from 1 us after EN falls, carrier at 0.4 V | at most -60 dBm | -67.89 dBm | ss_hot | met |
| model_pout, model against transistors, output power in both ranges | at most 1 dB | 0.1873 dB | ss_cold 2.480 GHz | met |
| model_spur, model against transistors, worse sideband | at most 2 dB | 0.6044 dB | ss_hot 2.480 GHz | met |
| prediction_pout_high (project), the model's output power, high range, 40 channels | -12 to -8 dBm | -11.15 dBm (from -11.15 to -9.132) | ss_hot | met |
| prediction_pout_low (project), the same, low range | -22 to -18 dBm | -18.8 dBm (from -19.67 to -18.8) | ff_cold | met |
| model_storage (project), storage charge over the model bench's transistor windows | at most 0.5% | 0.3713 % | ff_cold 2.480 GHz | met |

The stretch rows gate nothing and are missed: efficiency reads 3.68 to 3.70% at tt against 10%, and spur_stretch -42.6 dBc at worst against -50 dBc. The storage rows hold, the largest being power_storage at 0.37% (ff_cold, 2.480 GHz). The supply power at tt reads 2.94 mW at worst (tt, 2.480 GHz) against 3.0 mW.

The planted fault `sink_4x` (tests/faults/sink_4x.patch, the IR sink of orma_bias at four times its width) fails the row function_tt in the same run, `foot_short` (tests/faults/foot_short.patch, XTRACK's gate left on VREF, so the divider stays closed in standby) fails standby_tt, `cm_10x` (tests/faults/cm_10x.patch, the trap's capacitor CM at ten times its value) fails prediction_pout_high, and `missing_via` fails LVS in `signoff/orma_core.toml`. The verdicts were SIGNOFF PASS for `signoff/orma.toml` and for `signoff/orma_core.toml`. `signoff/pending` lists the two checks that signoff does not make (antenna and electromigration) as 'tool:' rows, and four of the project's own cases, which no row of the specification judges (section 5).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the characteristics by corner, the model's forty-channel prediction, its comparison with the transistors, the ripple and noise figures, the crossed corners, the application circuit and the layout.

The plots below come from the same run at tt, on the extracted core.

![Output spectrum](doc/spectrum.png)

![Range change](doc/range.png)

## 3 Ports

The ports of the top cells are listed below. `orma_en` has the pins `vdd vss rfin vref range ant en` in this order, and `orma` the same six pins without EN.

| Port | Direction | Level |
|---|---|---|
| EN (orma_en only) | input | 1.2 V CMOS, static and asynchronous to the carrier; high enables, low puts ORMA in standby |
| RFIN | input | carrier sine, 2.402 to 2.480 GHz, 0.4 V peak open-circuit behind 50 ohm; works from 0.2 V peak |
| RANGE | input | 1.2 V CMOS; high selects -10 dBm, low selects -20 dBm |
| VREF | input | 0.600 V through 1 kohm; the IP draws at most 20 uA |
| ANT | output | 50 ohm antenna, no DC path to the switch |
| VDD, VSS | supply | 1.08 to 1.32 V |

## 4 Verification

### 4.1 Set-up

Two commands set up a fresh machine and do all the work. The first runs the main job, the sign-off of every configuration; the second passes the tests of the model's equations, the measurement code and the finger merge.

```
make signoff
make test
```

Both create a Python environment in `.venv` with the packages of `requirements.txt` (numpy, matplotlib, gdstk and klayout). `make signoff` builds the sizing tables, draws the core, extracts and merges it, and runs `signoff run` on `signoff/orma.toml` and `signoff/orma_core.toml`. The project needs ngspice 45 with OSDI, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is a required tool: the project writes no check of its own for what it judges, but for two of the kit's layout rules that its DRC deck does not judge in full (`make rules`, section 4.5). Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. CI (`.ci/run`) builds everything, runs `make test`, `make extract` and `make rules`, runs `signoff run` on each configuration in `signoff/` with the project's Python environment first on the path, and prints `signoff/pending`. `make plots` redraws the datasheet's plots from the last sign-off run (`build/signoff/orma/spec`, or a folder given as `python3 -m orma.plots RUNS`).

### 4.2 Benches

Every whole-circuit bench is a plain ngspice deck in `benches/` that instantiates `orma`, except standby and wake, which instantiate `orma_en` with EN through 1 kohm with 1 ns edges. The carrier comes through 50 ohm with 0.4 V peak open-circuit at `{fc}` (2.441 GHz unless a row sets the band edges), VDD from `{vdd}`, VREF from `{vref}` and RANGE each through 1 kohm, and the antenna is 50 ohm. Figures are computed by `orma/post.py` from the records that each deck writes, with the measurement code of `orma/measure.py`.

| Bench | What it does | Simulated time |
|---|---|---|
| power | both ranges, each at 0.4 V and at 0.2 V carrier; output power, H2 and H3 in dBc and in dBm at the antenna, supply power and current, efficiency, storage charge | 4 x (2 x 30 ns + 90 ns) |
| ripple | high range with 20 mV peak at 10 MHz on VDD, at 0.4 V and 0.2 V carrier; both sidebands and the worse, rail and VDDD ripple, storage charge | 2 x (2 x 10 ns + 300 ns) |
| range | RANGE falls at 100 ns and rises at 360 ns with 1 ns edges; time to within 1 dB of the final output power, storage charge before the first edge | 2 x 10 ns + 620 ns |
| stability | 50 uA drawn from RAIL from 150 ns to 275 ns, carrier running; overshoot of the rail averaged over whole carrier periods, storage charge before the step | 2 x 10 ns + 400 ns |
| pause | high range, the carrier stops from 50 ns to 350 ns and resumes; time to within 1 dB of the final output power after it returns, supply current while it is absent | 2 x 10 ns + 600 ns |
| startup | VDD, VREF and RANGE ramp from zero in 100 ns, no .ic; time to within 1 dB of the final output power | 1100 ns |
| standby | EN low from the start, VDDD, RAIL and FG discharged, carrier at 0.4 V; current from VDD and from VREF, its drift between the halves of the window, output power | 40 ns |
| wake | from the standby state RANGE rises at 1 ns, EN rises at 5 ns and falls at 2350 ns, carrier at 0.4 V; time to within 1 dB of the final output power, largest supply current averaged over a carrier period, final power and its storage charge, output from 1 us after EN falls | 3400 ns |

Every bench but startup starts from the loaded state at its corner. Two short runs (30 ns in the power bench, 10 ns elsewhere) hold VDDD and RAIL through 0.1 ohm at two levels, the mean holding current is zero at the loaded value, and one secant step on it gives the .ic of the measuring run, in which the holding sources are open. FG needs no start, since no DC flows in RF. Each bench prints `storage_pct`, the charge that CD, CR and CF give or take over its window (each node's change of cycle-averaged voltage times its design capacitance, added by magnitude) as a share of the charge drawn from the supply, and the project's rows power_storage, ripple_storage, range_storage and stability_storage hold it to 0.5%. A fixed start 6 mV off the loaded VDDD reads 1.7 to 2.8% (`--at steady=0` keeps the old start). In the power, ripple, stability and pause benches RANGE is a static level, since the port is static and asynchronous to the carrier; the range and startup benches give it edges. The power and ripple benches print every figure once for each carrier level under the same name, so each row is judged on the worse of 0.4 V and 0.2 V. The drawn core's netlist is flat, so the benches measure through nets and ports only, and the power bench prints the total supply current without the follower's share. The power bench's measuring run keeps a 5 ps step, because H3 moves by 1 to 1.8 dB at 8 ps, and its force runs take 8 ps; the ripple, stability and standby benches run at 8 ps, the range, pause and start-up benches, which read times to within 1 dB of a final power, at 16 ps, and the wake bench at 20 ps. Every transient's print step equals its largest step (design notes 4.5 to 4.11, 8.6 and 8.9). Every bench runs at a relative tolerance of 1e-3 (`[spice]` in `signoff/orma.toml`), because the step is set by the truncation error on the carrier, and against 1e-4 it moved output power and the spur by at most 0.05 dB, and H2 at the antenna, 29 dB under its limit, by 0.24 dB (design note 8.6). In the standby bench CD, CR and CF reach VDD and VREF only through devices that are off, so the bench shows its current settled by the current's own drift between the halves of its window (row standby_drift, design note 8.7); the wake bench holds the storage charge over its final window to 0.5% (row wake_storage).

The model's two benches are commands (`python3 -m orma.modelbench prediction|model`) that write and run their own decks at each corner, on the same cells as the whole-circuit benches (the extracted core among them), and read no file that another bench wrote. Both first run blocks: the follower's load line (a DC sink on RAIL, carrier absent), the filter's resistance, the match (element values read from the simulated network, and its impedance at SW checked against the equations to 1%), and the switching stage at a forced rail and VDDD into orma_match and 50 ohm at 2.441 GHz, at a guess and then about the solution. The equations of `orma/model.py` then give the output. `prediction` carries the project rows prediction_pout_high and prediction_pout_low on the model's own output power on all 40 channels at both carrier levels, and the planted fault cm_10x. `model` adds, in the high range, 140 ns stage runs with VDDD and then the rail stepped by 20 mV, whose differences from a reference run give the step responses of the delay and gain of SW's fundamental and of the rail current, and an AC and noise run of the rail and VDDD. SW's edges are timed between their 40 % and 60 % crossings (design note 6.8). It then runs the whole circuit on transistors from the power and ripple decks (the power bench's own 40 ns window after 50 ns, and two ripple periods after 100 ns of lead) and prints model.pout_err_db and model.spur_err_db, the larger error over both ranges and both carrier levels.

| Bench | What it does | Simulated time |
|---|---|---|
| prediction | block runs, then the model on 40 channels, both ranges and both carrier levels; rail noise as AM, an estimate | 16 x 60 ns of stage runs, DC, AC and noise |
| model | the same block runs and the step runs, the model at the row's carrier, and the whole circuit on transistors beside it | 10 x 60 ns and 6 x 140 ns of stage runs at 8 ps, 4 x (2 x 30 ns + 90 ns), 2 x (2 x 10 ns + 300 ns) |

The block benches in `benches/blocks/` are not bound to rows and run on the schematic. `make blocks` runs them at the four corners and writes `build/blocks.txt`. `benches/core.sp` is the core's own bench in `signoff/orma_core.toml`.

### 4.3 Tests

`make test` runs ten files. `tests/test_model.py` checks the model's equations on cases with known answers: a lossless match passes all power and a lossy one keeps the hand share, the impedance at resonance and of the L-section, an ideal square wave's harmonics, edge and delay terms against a sampled trapezoid, the rail current into a resistor, AM and PM alone, in phase and in quadrature in both orders, a one-pole step response against its frequency response, the rail's loop, the load line and the operating point, the trap's impedance at its resonance and its equivalent capacitance at the carrier, the match checked at f, 2f and 3f, and the bench's crossing, edge (a clean trapezoid in both orders, a wiggle and a shoulder on either side of 20 %), period-mean, per-period phasor and step-response helpers, with bad inputs that must fail. `tests/test_measure.py` runs on known signals from `tests/cases/`: power and harmonics of a tone, a halved amplitude, sidebands at -40 and -46 dBc in both orders, swapped sidebands, AM and PM in quadrature and in phase, a rail step with 2.44 GHz ripple and a known overshoot, power settling after a step, the storage charge of known slopes and of opposite charges in both orders, the pause figures, the sweep table with a failed run, AM and PM phasors of a known envelope in both signs of their phase, and garbled, short, missing and non-finite records, which must fail. `tests/test_merge.py` checks the finger merge on a small netlist: fingers in both drain and source orders merge with summed sizes, another length stays apart, capacitors and resistors survive, and a garbled line or a missing file fails; with `--rc`, fingers on nodes of their own merge, the device's own strips are dropped and the wiring to other devices is kept. `tests/test_em.py` checks the electromigration limits and table (a strap that just passes and one that just fails, currents of several devices adding, a missing device, report or figure failing) and the antenna report reader, `tests/test_rc.py` the resistance comparison (just within and just over in either sign, a missing point or case failing), `tests/test_overlap.py` how the overlap script finds MH and ML in the extracted netlist, and `tests/test_offstate.py` the standby and wake figures on known signals (a tone 65 dB down and the same doubled, supply and reference currents in both orders, a known drift, a settling envelope with a known time, a current hump and the same halved, swapped EN edges, a record that ends before the shutdown window and a missing column, which must fail). `tests/test_leakage.py` checks how `make leakage` walks a two-level netlist and reads ngspice's printout, and `tests/test_testbench.py` the plain testbench's impedance and power code and its run checks (section 4.9). `tests/test_rules.py` checks `layout/rules.py` on shapes drawn in the test: a wide line 0.23 um from a narrow one on either side and one above the other, the space just over, a 0.40 um line caught and two 0.38 um lines not, runs of 1.1 and 0.9 um, a short line beside a long wide one, a narrow arm of a wide shape, two wide lines counted once, a diffusion 20.9 um from its ties with its distance, a shorter one passing with its farthest point, a far end 30.7 um from the only tie, two parts out of reach in both orders with the farther first, ties and diffusion inside NWell left out, and a missing tie, diffusion, file, cell or layer, which must fail. No case is a listed miss.

### 4.4 Block figures

The block benches were run with `make blocks` (`signoff sim signoff/orma.toml predriver input switch rail --corner tt,ss_hot,ss_cold,ff_cold`) on 2026-12-20, before the trap match and XTRACK (design notes 7.1 and 7.4); the pre-driver, switch and follower are unchanged since, but the rows of the match, the rail, IR and the VREF current are not. With the trap, the switch bench gives 113.9 to 132.6 ohm at SW, 34.3 to 43.8 dB of rejection at 2fc and 30.8 to 31.4 dB at 3fc (tt, ss_hot and ff_cold, both band edges); XTRACK's figures are in design note 7.4. They instantiate the schematic blocks (orma_filter, orma_predriver, orma_switch, orma_match, orma_follower, orma_bias), not the extracted core, and carry no wire loads. The pre-driver bench drives the pre-driver from 0.4 V at 2.441 GHz into orma_switch and orma_match with the rail held at 0.36 V; the input bench does the same at 0.2 V and 2.480 GHz. The budgets are the plan's. The PM estimate is the pre-driver bench's formula from S after the filter, not a transistor figure of the whole circuit (section 4.7 gives those).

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

The core is drawn by `layout/orma_core.py` (`make layout`) into `build/layout/orma_core.gds`, which is never committed. The kit's PCells are generated by KLayout one at a time (`layout/pcells.py`), and the script places them on named rows and wires them by hand. The core measures 394 um by 172 um (67,876 um2), and Magic extracts 832 fF of wiring capacitance from it.

![Layout of orma_core](doc/layout.png)

The matching that the core needs is drawn as follows.

| Group | Arrangement |
|---|---|
| MF and MR | one row of 5 um by 1 um fingers in the order dummy, MF x5, MR, MF x10, MR, MF x5, dummy, all in one orientation, with a substrate tie beside each dummy and one on the row's axis above the drains |
| drivers | each NMOS and PMOS pair is a mirror image about the pair's axis, with its split gates on tracks side by side |
| GH and GL | routes from the drivers to MH and ML, GH 1 um wide below the driver row |
| RAIL, SW, VSS | MH's and MF's RAIL straps dropped onto one Metal4 sheet to CR; wide SW and VSS buses along the switch rows |
| CR and CDEC | a grid of large MIM plates (five of 73 um for CR, two of 70 um for CDEC) beside the devices; the VDDD pin sits on CDEC's TopMetal1 join |

The wiring is sized by rule, not by trial. Every driver's source bus is strapped over its length and dropped to a VSS rail (Metal4 and Metal5) and a VDDD rail (TopMetal1) that run under the driver row into CDEC's plates, and the carrier nets run on via arrays. When it runs, the layout script prints each strap's current budget beside its cuts and width, and each path's resistance against its rule, as the table below gives it (from `make layout`).

| Path | Resistance (ohm) | Rule (ohm) |
|---|---|---|
| MH drain to CR, ML source to VSS | 1.47, 0.60 | a tenth of the on-resistance at ss_cold, 2.30 |
| drivers' sources to CDEC | 0.93 to 2.27 | a tenth of each driver's on-resistance at ss_cold, 5.73 and up |
| GH, GL | 8.16, 10.03 | R times the gate load at most a tenth of the edge at ss_cold, 17.73 and 50.00 |
| SX and the coupled gates | 19.3 to 37.5 | the same rule, 26.8 (SX) and 48.8 (gp) the tightest |

Three make targets check what signoff does not. Each stands in `signoff/pending` as a row whose reason starts with 'tool:', with its last result.

| Target | What it runs | Result on the final layout |
|---|---|---|
| `make antenna` | the kit's KLayout antenna deck on orma_core, one thread, into `build/antenna.txt` | no violation (run of 2026-12-24 on the final layout) |
| `make em` | its own deck (benches/blocks/em.sp, high range from a loaded start) at ff_cold and 2.402 GHz on the schematic core, each device's mean drain current, and every strap and cut of the drivers, switches and rail against the kit's process specification (section 2.15) less 20 %, into `build/em.txt` | all 103 straps and cuts within their limit; the worst is MH's 2 um SW bus on Metal1 at 1.31 mA, 0.82 of its 1.6 mA (run of 2026-12-21) |
| `make rc` | the power bench at tt and ss_hot, both band edges, on the core extracted with wire and via resistance (`signoff/rc/orma_rc.toml`) against the capacitance-only netlist, into `build/rc.txt` | table below |

The last `make rc` gave the table below (run of 2026-12-21, on the layout before the edits of design note 5.17, extracted core with resistance, fingers merged by `layout/merge.py --rc` as in the signed-off netlist, against the capacitance-only netlist at the same points; schematic filter, bias and match before the off state was added, not rerun since). Each cell gives capacitance only / with resistance.

| Point | High range, 0.2 V (dBm) | High range, 0.4 V (dBm) | Low range, 0.2 V (dBm) | Low range, 0.4 V (dBm) | H2 high, worse level (dBc) | H2 low, worse level (dBc) |
|---|---|---|---|---|---|---|
| tt, 2.402 GHz | -9.70 / -9.84 | -9.63 / -9.74 | -18.89 / -18.98 | -19.00 / -19.07 | -61.7 / -61.0 | -74.4 / -70.2 |
| tt, 2.480 GHz | -9.73 / -9.87 | -9.64 / -9.75 | -18.93 / -19.03 | -19.04 / -19.11 | -59.4 / -58.7 | -72.8 / -69.0 |
| ss_hot, 2.402 GHz | -11.02 / -11.23 | -10.60 / -10.74 | -19.28 / -19.43 | -19.21 / -19.30 | -52.6 / -51.9 | -64.6 / -62.5 |
| ss_hot, 2.480 GHz | -11.16 / -11.40 | -10.63 / -10.77 | -19.38 / -19.54 | -19.27 / -19.36 | -48.2 / -47.6 | -62.1 / -59.4 |

Resistance costs at most 0.23 dB of output power (ss_hot, 2.480 GHz, 0.2 V carrier), inside the 0.3 dB budget, and the low range stays above the -20 dBm floor at -19.54 dBm. H2 in the high range moves by at most 0.7 dB. H2 in the low range moves by 2.1 to 9.5 dB, over the 2 dB budget, at levels of -59 dBc and below, 34 dB under the specification's -25 dBc; this miss stands in `signoff/pending`. On Magic's own netlist, with one line for every finger, the same points read up to 3.2 dB lower, which design note 5.16 traces to the finger form rather than to the wiring.

The channel overlap of MH and ML on the extracted core reads 8.2 fC a period at tt and 17.2 fC at ff_cold (`layout/overlap.py` on the power bench's deck, high range, 0.4 V carrier, 2.441 GHz), against 8.4 and 16.4 fC before the rewiring and 1.7 and 5.6 fC on the schematic blocks (section 4.4).

`signoff/orma_core.toml` judges the core alone at its own corners (tt at 1.20 V and 27 C, ss at 1.08 V and 70 C, ff at 1.32 V and 0 C): zero DRC errors with the kit's KLayout deck, an LVS match, and the row core_swing (SW swings at least 150 mV into 700 ohm) on the extracted core. Its planted fault `missing_via` (tests/faults/missing_via.patch) leaves out the Via1 row of ML's gate, and LVS catches it. Density rules are not run.

The kit's DRC deck that the sign-off runs does not judge two of the kit's rules in full: Mn.e, 0.24 um of space beside a line wider than 0.39 um over a run of more than 1.0 um, which the deck misses where both lines are wide, and LU.b, every part of an N+ diffusion outside NWell within 20 um of a substrate tie, which the deck passes once any part of the diffusion is in reach (design note 5.17). `make rules` (`layout/rules.py`, run by CI) measures both as the rules state them on Metal2 to Metal5 and on the whole core, into `build/rules.txt`, and fails on any violation. It also gives the point of N+ diffusion farthest from a tie, sought at the corners and on a 0.1 um grid. On the final layout (`make rules`, 2026-12-24) it finds no violation, and the farthest point is 11.37 um from a tie, in MR's diffusion. Notches within one shape are left to the deck.

The dated runs of this README and the datasheet from before 2026-12-24 extracted the layout without the edits of design note 5.17: a substrate tie on the follower row's axis, GL's last leg and MR's source cuts. The edits change Magic's wiring capacitance by 0.12 fF, from 832.46 to 832.58 fF in the merged netlists, and GL's route by 0.01 ohm. On the final layout, on 2026-12-24, the sign-off's DRC and LVS pass (`signoff run signoff/orma_core.toml --only drc,lvs`), the kit's KLayout deck with every rule but density (`run_drc.py --no_density`, one thread) finds no error, `make antenna` and `make rules` find no violation, and the core bench reads 377.2 mV of swing at tt (`signoff sim signoff/orma_core.toml core --corner tt`). `make em` reads the same strap list on both layouts.

`make extract` runs `signoff extract` and `layout/merge.py`, which merges the 113 MOS lines of Magic's flat netlist into 15, one for each device (summed widths, fingers, areas and perimeters), and keeps every capacitor. The orma_core cell of `signoff/orma.toml` names that netlist as its `extracted` netlist, so every row of that configuration runs on the drawn core. Each run's `cells.spice` opens with `* orma_core, extracted by the project`, and the deck holds no schematic copy of orma_core. Inside the core the estimated wire loads are dropped; the routes to SW's pad and from CF to FG keep theirs.


### 4.6 Crossed corners

`make crossed` runs the block benches, the power bench at both band edges and the ripple bench at 2.480 GHz at the crossed corners of `signoff/crossed/orma_crossed.toml`, which sit inside the specification's ranges but outside the locked corners: ff at 1.08 V and 70 C with best-case resistors and capacitors (ff_hot_lv), ss at 1.32 V and 0 C with worst-case ones (ss_cold_hv), sf and fs each at 1.08 V and 70 C and at 1.32 V and 0 C, ss with best-case resistors and capacitors at 1.08 V and both 70 C and 0 C (ss_bcs_hot, ss_bcs_cold), and ff with worst-case ones at 1.32 V and both 0 C and 70 C (ff_wcs_cold, ff_wcs_hot). The configuration holds no rows and is not run in CI. The run of 2026-12-21 on the circuit before the off state (trap match, XTRACK, rewired core), with the extracted core, wrote `build/crossed.txt`; it was not rerun with the off state's header and switches.

The whole-circuit figures below come from that run, on the extracted core. Each range covers both band edges and both carrier levels (0.4 V and 0.2 V), H2 and H3 in dBc are the worse of the two ranges, and H2 and H3 at the antenna are the high range's. The limits are those of section 2: -12 to -8 dBm, -22 to -18 dBm and the Bluetooth floor of -20 dBm, at most -25 dBc for each harmonic, at most -47 dBm at the antenna, at most -40 dBc for the spur, and 0.5% for the storage rows. The supply power is printed for reference only, since the specification holds it at the typical corner.

| Corner | pout_high (dBm) | pout_low (dBm) | worst H2 / H3 (dBc) | H2 / H3 high at ANT (dBm) | psupply (mW) | spur, 10 MHz, 2.480 GHz (dBc) | storage (%) |
|---|---|---|---|---|---|---|---|
| ff_hot_lv | -10.02 to -9.89 | -18.75 to -18.61 | -51.6 / -41.7 | -61.6 / -53.5 | 2.52 | -45.9 | 0.22 |
| ss_cold_hv | -9.52 to -9.44 | -19.20 to -19.00 | -54.3 / -39.9 | -63.8 / -51.0 | 3.46 | -47.8 | 0.21 |
| sf_hot_lv | -10.43 to -10.23 | -18.80 to -18.70 | -58.8 / -41.9 | -69.2 / -54.0 | 2.37 | -44.6 | 0.20 |
| sf_cold_hv | -9.32 to -9.29 | -18.86 to -18.64 | -63.9 / -40.4 | -73.2 / -50.9 | 3.58 | -48.2 | 0.21 |
| fs_hot_lv | -10.59 to -10.20 | -19.23 to -19.18 | -53.8 / -40.8 | -64.4 / -54.1 | 2.38 | -44.9 | 0.42 |
| fs_cold_hv | -9.41 to -9.33 | -19.27 to -19.04 | -58.9 / -39.8 | -68.3 / -51.1 | 3.59 | -47.9 | 0.14 |
| ss_bcs_hot | -10.75 to -10.41 | -18.13 to -18.06 | -50.8 / -42.8 | -61.5 / -56.0 | 2.27 | -42.8 | 0.17 |
| ss_bcs_cold | -10.54 to -10.34 | -18.60 to -18.56 | -50.9 / -42.5 | -65.5 / -55.1 | 2.26 | -43.6 | 0.19 |
| ff_wcs_cold | -9.44 to -9.39 | -19.96 to -19.61 | -52.7 / -39.5 | -62.1 / -50.6 | 3.75 | -48.9 | 0.20 |
| ff_wcs_hot | -9.66 to -9.60 | -19.81 to -19.36 | -51.2 / -40.0 | -60.9 / -51.2 | 3.83 | -48.7 | 0.18 |

Every crossed corner meets every limit of section 2 that its benches measure, so no case was mended or listed. H2 at the antenna reads -60.9 dBm at worst (ff_wcs_hot), against about -40.6 dBm at fs_hot_lv before the trap, and H3 -50.6 dBm (ff_wcs_cold). The lowest margins are the low range against -18 dBm at ss_bcs_hot (-18.06 dBm), the low range against the -20 dBm floor at ff_wcs_cold (-19.96 dBm), the spur at ss_bcs_hot (-42.8 dBc) and the storage charge at fs_hot_lv (0.42% of 0.5%). The supply power at 1.32 V reaches 3.83 mW (ff_wcs_hot, 2.480 GHz). The range, stability, start-up and pause benches and the model were not run at the crossed corners.

The block benches of the same run are in `build/crossed.txt`; the table below is from the run of 2026-12-20, before the trap match and XTRACK, and was not redrawn from the new run.

| Corner | S after filter (ps/V) | overlap (fC) | duty GH / GL (%) | input bench GH / GL swing (V) | rail high / low (V) | rail ripple (mV) | IR density (%) | gate pole (ns) | VREF current (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | 10.4 | 4.7 | 48.3 / 45.0 | 1.02 / 1.04 | 0.372 / 0.120 | 1.47 | +5.0 | 34.3 | 18.8 |
| ss_cold_hv | 6.5 | 0.7 | 48.4 / 44.7 | 1.24 / 1.27 | 0.366 / 0.109 | 0.97 | -10.1 | 36.0 | 15.6 |
| sf_hot_lv | 11.9 | 1.4 | 50.4 / 45.5 | 1.03 / 1.04 | 0.360 / 0.113 | 1.49 | -5.9 | 39.8 | 17.2 |
| sf_cold_hv | 6.3 | 2.3 | 49.5 / 46.4 | 1.27 / 1.28 | 0.373 / 0.114 | 1.03 | -1.8 | 31.6 | 17.1 |
| fs_hot_lv | 11.8 | 1.7 | 46.1 / 42.8 | 0.98 / 1.02 | 0.363 / 0.113 | 1.41 | -6.1 | 39.3 | 17.0 |
| fs_cold_hv | 6.8 | 2.6 | 47.5 / 44.4 | 1.23 / 1.27 | 0.375 / 0.114 | 1.02 | -2.1 | 31.2 | 17.1 |
| ss_bcs_hot | 15.2 | 0.2 | 49.7 / 43.6 | 1.01 / 1.03 | 0.361 / 0.114 | 2.15 | +1.2 | 35.4 | 19.1 |
| ss_bcs_cold | 16.2 | 0.0 | 50.9 / 44.3 | 1.04 / 1.03 | 0.358 / 0.109 | 2.03 | +1.6 | 28.3 | 19.5 |
| ff_wcs_cold | 5.1 | 6.8 | 47.7 / 45.9 | 1.25 / 1.27 | 0.372 / 0.113 | 0.95 | -7.8 | 35.1 | 15.6 |
| ff_wcs_hot | 4.9 | 12.8 | 47.1 / 45.5 | 1.23 / 1.27 | 0.373 / 0.118 | 0.96 | -8.2 | 43.3 | 15.3 |

Against the plan's block budgets, the rail ripple is 2.0 to 2.2 mV at ss_bcs_hot and ss_bcs_cold and near 1.4 to 1.5 mV at the hot, low-supply corners, the measured gate pole reaches 43.3 ns at ff_wcs_hot, and the channel overlap of MH and ML reaches 12.8 fC a period at ff_wcs_hot. The whole-circuit rows that these serve hold at the same corners (table above).


### 4.7 Ripple frequency

`make ripple-sweep` runs the ripple bench at 1, 3, 10 and 30 MHz at the four locked corners, from the loaded start and over at least two ripple periods (`fripple` and `window` are deck parameters), and writes `build/ripple_sweep.txt`, failed runs included. `SWEEP_FC` sets the band edges; by default it is 2.480 GHz alone, where the spur row read its worst figure in the CI run. The table comes from the run of 2026-12-20 (`make ripple-sweep`), on the extracted core, with 20 mV peak of ripple on VDD in the high range; each figure is the worse sideband, at 0.4 V and at 0.2 V carrier. A 1 MHz run took 14 to 17 minutes of one core, and the others 2 to 6 minutes. The sweep was not rerun after the trap match, XTRACK and the rewiring, so the table below is of the earlier circuit.

Each cell gives the worse sideband in dBc at 0.4 V / 0.2 V carrier.

| Corner | 1 MHz | 3 MHz | 10 MHz | 30 MHz |
|---|---|---|---|---|
| tt | -41.6 / -39.7 | -43.3 / -42.1 | -47.3 / -48.3 | -53.5 / -52.7 |
| ss_hot | -37.7 / -35.3 | -40.4 / -38.5 | -45.9 / -42.8 | -53.0 / -47.3 |
| ss_cold | -37.3 / -35.3 | -40.1 / -38.5 | -45.8 / -43.9 | -52.5 / -48.7 |
| ff_cold | -44.7 / -42.6 | -45.9 / -43.9 | -48.6 / -47.9 | -53.8 / -53.7 |

At 1 MHz the spur misses -40 dBc at ss_hot, ss_cold and at tt with a 0.2 V carrier, and at 3 MHz at ss_hot and ss_cold with a 0.2 V carrier; the worst figure is -35.3 dBc (ss_hot, 1 MHz, 0.2 V). The VDDD filter passes 17.3 to 17.7 mV of the 20 mV at 1 MHz, while the rail carries 0.4 to 0.9 mV, which alone would give about -58 dBc of AM. The rest comes through VDDD, as the pre-driver's delay (PM, raw slope -41 to -69 ps/V in section 4.4) and as the switches' gate drive (AM); the bench does not separate the two. Three attempts to lower that slope are recorded in design note 2.12, and the case stands in `signoff/pending`. From 10 MHz up every case meets -40 dBc. The lower band edge was not run in this sweep.


### 4.8 Run times

The whole of CI (`.ci/run` on a clean clone with the shared specification and lock beside it, an empty HOME and 8 cores) ran six times on 2026-12-21 and once on 2026-12-24. Every run ended with SIGNOFF PASS for both configurations and printed no CI error. `.ci/run` prints the CPU of every step at its end (user and system time of all its children, from the shell's `times`).

| Run | Commit | Wall time | CPU | spec check of orma.toml | planted faults |
|---|---|---|---|---|---|
| first | 78a61a0 | 1900 s | 224.6 core-minutes | 1558 s | 212 s |
| second | ed890f7 | 1609 s | 179.6 core-minutes | 1344 s | 145 s |
| third, with the off state | 3323a36 | 2492 s | 274.8 core-minutes | 2090 s | 252 s |
| fourth | 8177cfe | 2213 s | 230.4 core-minutes | 1843 s | 195 s |
| fifth | af7ac3a | 1725 s | 179.0 core-minutes | 1425 s | 170 s |
| sixth | 11e75e4 | 1873 s | 191.4 core-minutes | 1555 s | 153 s |
| seventh, with the edits of design note 5.17 | 9801587 | 1442 s | 147.7 core-minutes | 1196 s | 118 s |

The first run was over the 200 core-minutes that let CI finish within its 120 minutes on a 2-core machine. Between the first two, every transient's print step was set equal to its largest step, the power window moved from 60-100 ns to 50-90 ns, and the planted fault sink_4x was aimed at function_tt (design note 4.11). The off state's transistors made every step of every bench dearer, so the third run took 274.8 core-minutes. Between the third and the fifth, every bench moved to a relative tolerance of 1e-3, the range, start-up and pause benches to a 16 ps step, the power bench's force runs to 8 ps and its measuring run to 5 ps, and four transistors of the off state were taken out (design notes 8.6, 8.9 and 8.10). The sixth run differed from the fifth by two control-block lines in the power bench, meant to run its measuring run at 1e-4. ngspice does not apply an option set that way after `reset`, the sixth run's power records were identical to the fifth's, and the two lines were taken out after it, so the power bench is again the fifth run's (design note 8.10). The figures of section 2 and of the datasheet's section 3 come from the sixth run. The commits after it change documents, plots, comments, the alignment of two netlist lines, the two lines above, and the drawn core by the edits of design note 5.17 (section 4.5), which the sixth run did not have. The sixth run's simulations were the fifth's, and its CPU was higher because other jobs shared the machine for part of it. On 2 cores its 191.4 core-minutes need at least 96 minutes. The seventh run, on the final layout, met every row. Against the sixth run's figures its largest changes are pause_settle at 12.89 against 13.01 ns, settle_down at 100.7 against 100.8 ns (now at ss_hot and 2.480 GHz), range_storage at 0.2439 against 0.2466 % and power_storage at 0.3723 against 0.3715 %; its other worst figures in section 2 differ by at most one in the fourth digit, and the core bench reads 367.8 to 408.5 mV of swing against 368 to 409 mV. On 2 cores its 147.7 core-minutes need at least 74 minutes.

### 4.9 Plain ngspice testbench

`testbench/orma_en_tb.sp` runs orma_en in ngspice alone, with the kit's models and OSDI files named from `$PDK_ROOT` and no signoff header, and `testbench/README.md` describes it. It prints the supply current in standby, enabled with the carrier absent and transmitting in both ranges, the output power at ANT, and RFIN's large-signal input impedance at 2.402, 2.441 and 2.480 GHz. `make testbench` runs it at the four locked corners, three runs at a time, on the extracted core once `build/layout/orma_core.merged.spice` exists (`CORE=schematic` selects the schematic core). It checks every printed figure against the run's own records and writes `build/testbench.txt`. `tests/test_testbench.py` checks the impedance and power code on a synthetic carrier (a doubled current, a doubled amplitude and the source current's sign) and the run checks on records and logs with a missing, garbled or disagreeing figure.

The run of 2026-12-21 on the extracted core, on the circuit of commit af7ac3a, read at tt 35.5 nA from VDD and 6.5 nA from VREF in standby, 1.46 mA enabled without carrier in the high range, 2.40 to 2.44 mA and -9.66 to -9.64 dBm in the high range, 2.01 to 2.06 mA and -19.04 to -19.00 dBm in the low range, and 125.5 - j439.6 ohm at RFIN at 2.441 GHz. The table for every corner is in `testbench/README.md`; an earlier run of the four corners took 432 s of wall time and 872 s of CPU.

### 4.10 Standby leakage

`make leakage` solves the operating point of the schematic orma_en with EN low and no carrier at one corner (`LEAKAGE_CORNER`, tt by default) and lists every MOS device's channel current, largest first, with the currents from VDD and VREF, in `build/leakage.txt`. On the circuit of commit af7ac3a it gave 35.5 nA from VDD and 6.5 nA from VREF at tt, 36.9 nA at ss_hot, 1.1 nA at ss_cold and 112.0 nA at ff_cold (VDD and VREF together). The header (800 um) leaks 27 nA at tt; design note 8.1 lists the largest leakers.


## 5 Open items

`signoff/pending` lists what is not met, and CI prints it. Every row of the specification is built and met, and so are the project's rows for the Bluetooth floor and the harmonics at the antenna (section 2). Two checks that signoff does not make stand in `signoff/pending` as 'tool:' rows with their make targets and last results: the kit's antenna deck (antenna_core) and the electromigration table (electromigration_core), both passing on the final layout (section 4.5). The kit's wide-metal space (Mn.e) and substrate-tie reach (LU.b), which the sign-off's DRC deck does not judge in full, are checked by `make rules` in CI and met (section 4.5). With resistance extracted, the low range's H2 moves by more than the 2 dB budget, at levels far under any limit (rc_h2_low, section 4.5). Ripple at 1 and 3 MHz missed -40 dBc at the slow corners on the earlier circuit (section 4.7, not rerun) and stands as ripple_low_frequency. Before drawing, the steady-state supply power at tt was aimed at 2.7 mW on the schematic; the schematic reads 2.86 mW at 2.480 GHz with the off state's header and switches (2.87 mW before them) (`signoff sim signoff/orma.toml power --corner tt --at fc=2.480e9 --schematic`, with no wire loads inside the core), because the input stage, the GLB stage and the GH coupling plates grew back for the drawn core (design notes 5.6 and 5.7), and it stands as psupply_schematic; the extracted core's own figure is in section 2. The off state is built (orma_en, section 2), and its rows are met at the four locked corners. Hot at the fast corner its standby current exceeds 1 uA (datasheet section 3.5); its wake-up and shutdown were not run at the crossed corners, none of the off state was run over mismatch, the blocks that it changed (orma_enable, orma_filter and orma_bias) stay schematic, and the soft start's current and wake-up time spread by about 2:1 over the corners (design note 8.4). The crossed corners, run before the off state was added and not rerun since, met every limit that their benches measure (section 4.6); the range, stability, start-up and pause benches and the model were not run there. The model's rail noise is an estimate from `.noise`, since ngspice has no periodic noise analysis. In the power bench, mismatch samples 1 and 10 read 0.70 and 0.55% of storage charge against the 0.5% that the storage rows hold at the corners, the same at a relative tolerance of 1e-4, and no row judges the samples' storage; the cause was not found, and it stands as power_storage_mc (design note 8.10). The tests have no listed misses.
