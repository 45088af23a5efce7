# ORMA class-D driver

ORMA is the output driver of a Bluetooth Low Energy transmitter on IHP SG13G2. It puts -20 dBm or -10 dBm of a 2.402 to 2.480 GHz carrier into a 50 ohm antenna, chosen by the RANGE pin, from a 1.2 V supply that it shares with a digital baseband. The switch node toggles between ground and a low rail, and a lumped match raises the antenna's 50 ohm to about 129 ohm at the switch, so a small output comes from full-swing switches. The rail is an open-loop NMOS source follower whose gate is set from the bench reference and RANGE, so output power does not follow the supply.

## 1 Block diagram

```
 VDD --RD--+-- VDDD                                   VDD
           CD                                          |
 RFIN --CN/CP--[split-gate inputs]--[drivers]--GH--- MH (drain RAIL)
 (50 ohm)                                     +-GL--- ML      |
                                                     SW --L1--CB-- M --L2-- ANT (50 ohm)
                                                                   |
                                                                   CM
 VREF --[divider, two taps]--TAP--MR (diode)--G--RF--FG--MF (drain VDD)--RAIL--CR, RBL
           IR source into G, matched IR sink out of TAP, IR = V(TAP)/RS
 RANGE --[two inverters]--tap switches
```

The blocks are hand-written SPICE subcircuits in `circuits/`. The drawn core `orma_core` holds the pre-driver, the switches and the follower; `orma_bias` and `orma_match` stay schematic.

| Block | File | Contents |
|---|---|---|
| orma_predriver | circuits/orma_predriver.spice | VDDD filter (RD, CD), split-gate input stages, GH and GL drivers |
| orma_switch | circuits/orma_switch.spice | MH and ML, NMOS totem pole |
| orma_follower | circuits/orma_follower.spice | MF, replica MR, rail capacitor CR, bleeder RBL |
| orma_core | circuits/orma_core.spice | the three blocks above |
| orma_bias | circuits/orma_bias.spice | divider, tap switches, RANGE buffer, IR source and sink, RF and CF |
| orma_match | circuits/orma_match.spice | L1 and CB in series, CM to ground, L2 to the antenna (Q = 10 inductors) |
| orma | circuits/orma.spice | top level, with the estimated wire loads of circuits/orma_wires.spice |

## 2 Results

The figures below come from `signoff run signoff/orma.toml` on 2026-12-19, on the schematic with the estimated wire loads of `circuits/orma_wires.spice` (the core is not drawn yet, so no figure is from an extracted layout, and the model is not built, so none is from the model). Each row holds at the four corners tt (1.20 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_cold (1.32 V, 0 C), at both band edges where the row says so, and at both carrier levels (0.4 V and 0.2 V peak). The worst figure is given with where it occurred.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, output power, high range, 2.441 GHz | -12 to -8 dBm | -10.13 dBm | tt | met |
| function, the same at every corner | -12 to -8 dBm | -11.17 dBm | ss_hot | met |
| pout_high, output power, high range | -12 to -8 dBm | -11.21 dBm (from -11.21 to -9.70) | ss_hot, 2.480 GHz | met |
| pout_low, output power, low range | -22 to -18 dBm | -19.26 dBm (from -20.65 to -19.26) | ff_cold, 2.480 GHz | met |
| h2_high, second harmonic, high range | at most -25 dBc | -35.8 dBc | ss_hot, 2.480 GHz | met |
| h3_high, third harmonic, high range | at most -25 dBc | -39.3 dBc | ff_cold, 2.402 GHz | met |
| h2_low, second harmonic, low range | at most -25 dBc | -35.7 dBc | ss_cold, 2.402 GHz | met |
| h3_low, third harmonic, low range | at most -25 dBc | -38.9 dBc | ff_cold, 2.402 GHz | met |
| psupply, supply power, high range, tt only | at most 3.0 mW | 2.96 mW | tt, 2.480 GHz | met |
| spur, worse sideband with 20 mV at 10 MHz on VDD | at most -40 dBc | -44.2 dBc | ss_hot, 2.480 GHz | met |
| settle_up, range change, RANGE rising | at most 200 ns | 88 ns | ss_hot, 2.402 GHz | met |
| settle_down, range change, RANGE falling | at most 200 ns | 102 ns | ss_hot, 2.480 GHz | met |
| pout_low_mc, 10 mismatch samples at tt | -22 to -18 dBm | -19.55 dBm (from -20.01 to -19.55) | tt | met |
| h2_high_mc, 10 mismatch samples at tt | at most -25 dBc | -35.6 dBc | tt | met |
| stability, rail overshoot after a 50 uA step | at most 20% | 16.2% | ff_cold | met |
| startup, within 1 dB of final power after the ramp | at most 1000 ns | 310 ns | ss_hot | met |
| power_settled (the project's own row), drift over the power window | at most 1% | 0.16% | ff_cold | met |
| model_pout, model against transistors | at most 1 dB | not measured | | open, no model yet |
| model_spur, model against transistors | at most 2 dB | not measured | | open, no model yet |
| efficiency (stretch), high range, tt | at least 10% | 3.3% | tt | missed, gates nothing |
| spur_stretch (stretch) | at most -50 dBc | -44.2 dBc | ss_hot, 2.480 GHz | missed, gates nothing |

The planted fault `replica_4x` (tests/faults/replica_4x.patch, the replica at four times its width) fails the function row in the same run. The run's verdict is SIGNOFF OPEN while the rows and parts of section 5 stand open, so ORMA is not signed off.

The plots below come from the same run, on the schematic at tt.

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

Two commands set up a fresh machine and do all the work. The first runs the main job, the sign-off of every configuration; the second passes the tests of the measurement code.

```
make signoff
make test
```

Both create a Python environment in `.venv` with the packages of `requirements.txt`, and `make signoff` builds the sizing tables first. The project needs ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which is a required tool: the project writes no check of its own for what it judges. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`. CI (`.ci/run`) builds everything, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

### 4.2 Benches

Every bench is a plain ngspice deck in `benches/` that instantiates `orma`. The carrier comes through 50 ohm with 0.4 V peak open-circuit at `{fc}` (2.441 GHz unless a row sets the band edges), VDD from `{vdd}`, VREF from `{vref}` through 1 kohm, and the antenna is 50 ohm. Figures are computed by `orma/post.py` from the records that each deck writes, with the measurement code of `orma/measure.py`.

| Bench | What it does | Simulated time |
|---|---|---|
| power | both ranges, each at 0.4 V and at 0.2 V carrier; output power, H2, H3, supply power and current, efficiency, drift of VDDD, RAIL and FG | 4 x 200 ns |
| ripple | high range with 20 mV peak at 10 MHz on VDD, at 0.4 V and 0.2 V carrier; both sidebands and the worse, rail and VDDD ripple, drift of VDDD and RAIL | 2 x 500 ns |
| range | RANGE falls at 100 ns and rises at 550 ns with 100 ps edges; time to within 1 dB of the final output power, drift of RAIL before the first edge | 1000 ns |
| stability | 50 uA drawn from RAIL from 150 ns to 275 ns, carrier running; overshoot of the rail averaged over whole carrier periods, drift of RAIL before the step | 400 ns |
| startup | VDD, VREF and RANGE ramp from zero in 100 ns, no .ic; time to within 1 dB of the final output power | 1500 ns |

The power, ripple, stability and range benches start VDDD and RAIL from .ic at their loaded values, and each prints `drift_pct`, the change of the cycle-averaged VDDD, RAIL or FG over its settled window, to show that the start holds. The project's row power_settled holds the power bench's drift to 1%. In the power, ripple and stability benches RANGE is a static level, since the port is static and asynchronous to the carrier; the range and startup benches give it edges. The power and ripple benches print every figure once for each carrier level under the same name, so each row is judged on the worse of 0.4 V and 0.2 V.

The block benches in `benches/blocks/` are not bound to rows. `make blocks` runs them at the four corners and writes `build/blocks.txt`.

### 4.3 Measurement tests

`make test` runs `tests/test_measure.py` on known signals from `tests/cases/`: power and harmonics of a tone, a halved amplitude, sidebands at -40 and -46 dBc in both orders, swapped sidebands, AM and PM in quadrature and in phase, a rail step with 2.44 GHz ripple and a known overshoot, power settling after a step, the drift of a ramp under carrier and supply ripple, and garbled, short, missing and non-finite records, which must fail.

### 4.4 Block figures

The block benches were run with `make blocks` (`signoff sim signoff/orma.toml predriver input switch rail --corner tt,ss_hot,ss_cold,ff_cold`) on 2026-12-19, on the schematic. The pre-driver bench drives the pre-driver from 0.4 V at 2.441 GHz into orma_switch and orma_match with the rail held at 0.36 V. The input bench does the same at 0.2 V and 2.480 GHz.

| Figure | tt | ss_hot | ss_cold | ff_cold | Budget |
|---|---|---|---|---|---|
| S after the VDDD filter (ps/V) | 10.0 | 15.0 | 16.5 | 7.1 | at most 30 |
| raw delay slope against VDDD (ps/V) | -48 | -75 | -84 | -32 | |
| VDDD filter at 10 MHz (dB) | 13.7 | 14.0 | 14.1 | 13.2 | |
| CD channel resistance (ohm) / share of CD's reactance at 10 MHz | 0.39 / 9% | 0.51 / 12% | 0.42 / 10% | 0.34 / 8% | |
| VDDD drop (mV) | 34 | 31 | 31 | 39 | at most 40 |
| non-overlap at GH rise / fall (ps) | 5.6 / 11.4 | 5.8 / 11.8 | 5.3 / 5.1 | 5.4 / 11.6 | 5 to 12 (see note 2.7) |
| duty of GH / GL (%) | 49.6 / 46.3 | 50.4 / 45.3 | 51.8 / 45.7 | 48.8 / 47.0 | 45 to 55 |
| pre-driver power (mW) | 2.09 | 1.55 | 1.56 | 2.80 | 1.1 at tt |
| input bench, GH / GL swing (V) | 1.13 / 1.16 | 0.98 / 1.05 | 1.01 / 1.05 | 1.26 / 1.28 | |
| input bench, duty of GH / GL (%) | 48.1 / 45.8 | 49.2 / 44.9 | 52.2 / 45.4 | 47.2 / 46.5 | 45 to 55 |
| MH / ML on-resistance, SW at the rail's high limit (ohm) | 7.9 / 16.8 | 19.6 / 23.3 | 23.3 / 21.1 | 4.6 / 14.1 | at most 0.2 x 122 = 24.4 |
| switch-node capacitance (fF) | 217 | 210 | 210 | 223 | 150 |
| impedance at SW (ohm, degrees) | 129.1, -0.1 | 122.1, 5.1 | 122.1, 5.1 | 135.0, -5.8 | 120 to 170, within 15 |
| rejection of 2fc / 3fc (dB) | 17.2 / 31.1 | 18.9 / 32.3 | 18.9 / 32.3 | 15.2 / 29.6 | |
| rail, high / low range, 700 ohm load (V) | 0.334 / 0.103 | 0.319 / 0.097 | 0.318 / 0.094 | 0.346 / 0.110 | |
| IR, high / low range (uA) | 47.0 / 14.7 | 40.4 / 12.7 | 40.0 / 12.1 | 54.5 / 17.3 | |
| current from VREF (uA) | 16.9 | 15.4 | 15.7 | 18.6 | at most 20 |
| IR density against MF's (%) | -3.6 | -13.2 | -13.5 | +7.7 | within 20 |
| gate time constant, formula / measured pole (ns) | 18.8 / 34.5 | 23.7 / 45.7 | 22.8 / 37.4 | 15.1 / 27.0 | at most 35 |
| rail ripple from 20 mV at 10 MHz on VDD (mV) | 0.99 | 1.06 | 1.11 | 0.96 | at most 1 |

The pre-driver power, the switch-node capacitance, the rail ripple at the slow corners, the measured gate pole at ss_hot and ss_cold, and GL's duty at 0.2 V and ss_hot miss the plan's block budgets. The rows that they serve are met, and doc/design_notes.rst gives the cause of each.

### 4.5 Run times

One power run at tt (four transients of 200 ns) took 144 s of wall time on its own (`signoff sim signoff/orma.toml power --corner tt --samples 0 --at fc=2.441e9 -j 1`). The whole `signoff run signoff/orma.toml -j 8` took 20 minutes on 8 cores, of which the spec check took 17 minutes and the planted fault 3 minutes. The whole of CI (`.ci/run` on a clean clone with an empty HOME, 8 cores) took 1229 s, and its sign-off ended SIGNOFF OPEN with the same figures as section 2.

## 5 Open items

`signoff/pending` lists what is not met or not built, and CI prints it. The model rows are open because the Python model of output power and sidebands is not built. The core is not drawn, so there is no layout, DRC, LVS or extraction, and every row above is met on the schematic only. The planted faults in the layout (a missing contact) and in the model (CM at twice its value) wait for those parts. The measurement tests have no listed misses.
