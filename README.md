# Kitwell

Kitwell is a 3.1 to 10.6 GHz low-noise amplifier hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for an impulse-radio UWB receiver that powers it down between bursts. A common-source stage (M1) takes the signal from a Miller-feedback input match made of only a series gate coil Lg and a source coil Ls. The rest of the match comes from M1's own gate-drain capacitance, multiplied by the gain into the RC load at its drain: the rppd resistor RL1 in parallel with the common-gate stage's input, seen through the coupling capacitor C01. The common-gate stage (M2) has a resistive load with one shunt-peaking coil, and a source follower (Mb, Mi) drives the 50 Ohm output. A bias block mirrors the bench reference current into every gate and pulls the gates low when `en` falls. With 9 dB of S21 taking priority, the kept sizing uses a large C01 that resonates with the choke Lc below the band, so in effect the input is a series-L match and S11 stays near -1 dB at 3.1 GHz. For this sg13_lv input stage the row S11 is out of reach (note *S21 against S11 at the low band edge*). The npn13G2 input variant `kitwell_hbt` beside it meets S11 and S21 together, and is described in its own section below.

```
              +-------------------------- lna_core --------------------------------+
rfin --Lg-- g_in --Cin-- cs_stage --C01-- cg_stage --Cc-- sf_buffer --Cout------- rfout
              |          M1, RL1         M2, RL2         Mb, Mi                    |
              |            | s1            | s2   | pk                             |
              |          bias: iref mirrors, enable inverters, power-down switches |
              +------------|---------------|------|------------------------------+
                           Ls              Lc     Lpk            iref, en
                           |               |      |
                          vss             vss    vdd
```

The leaf cells are xschem schematics in `cells/`, the top level and the lumped coil model (Q = 10 at both band edges) are hand-written SPICE in `lna/`, the testbenches are plain ngspice decks in `benches/`, and the Python package `kitwell/` reduces what the decks write. The Verilog-A model is `model/kitwell_lna.va`, and `doc/datasheet.md` is the datasheet for designers who place the macro. The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`, and the design failures met on the way are in `doc/notes/`.

## Results

The limits are the specification's, and every row that is not met is listed in `signoff/pending` with its reason. The extracted figures come from `signoff run signoff/kitwell.toml` on the drawn core, with capacitance only, as CI signs it off (every bench at the five corners, and 20 mismatch samples at tt). The schematic figures come from `make results`, which runs `signoff sim signoff/kitwell.toml BENCH --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` for each bench (no wire loads), and which writes every row at every corner, on both netlists, into doc/results.md.

| row | limit | extracted tt | extracted worst | schematic tt | schematic worst | status |
|---|---|---|---|---|---|---|
| S21 min over the band (dB) | at least 9 | 9.36 | 6.38 (ss_hot) | 11.22 | 9.07 (ss_hot) | met at tt, ff_cold and ff_hot, unmet at ss_hot and ss_cold (8.69) on the extracted core |
| S21 min with mismatch, 20 samples at tt (dB) | at least 9 | 9.10 to 9.53 | | | | met |
| S11 max over the band (dB) | at most -6 | -0.83 | -0.64 (ss_hot) | -0.92 | -0.69 (ss_hot) | unmet, out of reach for this input stage |
| noise figure max over the band (dB) | at most 6 | 3.53 | 4.89 (ss_hot) | 3.55 | 4.74 (ss_hot) | met |
| Rollett k min, 0.5 to 20 GHz | above 1 | 22.4 | 21.0 (ff_cold) | 20.7 | 18.9 (ff_cold) | met |
| abs(delta) max, 0.5 to 20 GHz | below 1 | 0.58 | 0.64 (ff_cold) | 0.58 | 0.64 (ff_cold) | met |
| wake-up (ns) | at most 40 | 16.4 | 20.1 (ss_cold) | 12.7 | 14.6 (ss_cold) | met |
| power-down current (uA), ff_hot | at most 10 | | 1.29 | | 1.29 | met |
| active power (mW), tt | at most 24 | 23.80 | | 23.79 | | met |
| model against the transistors, S21 at 6 GHz (dB) | at most 1 | 0.08 | 0.27 (ss_hot) | | | met |
| IIP3 on the model (dBm), stretch | at least -8 | -7.79 | -9.48 (ss_cold) | | | met on the model at tt, ff_cold and ff_hot; the transistors read -8.40 dBm at tt (make tones) |

The configurations also hold rows of the project's own, on the extracted core:

| row | limit | tt | worst | status | run |
|---|---|---|---|---|---|
| active power over 20 mismatch samples (mW) | at most 24 | 22.84 to 24.66 | 24.66 | unmet in 6 of 20 samples | signoff run signoff/kitwell.toml |
| wake-up after 15 ns of power-down (ns) | at most 40 | | 20.1 (ss_cold) | met at ss_cold and ff_hot | signoff run signoff/kitwell.toml |
| drop from the vdd pin to a device terminal (mV) | at most 12 | 9.0 | 10.3 (ff_hot) | met | signoff run signoff/wiring.toml |
| rise from the vss pin to a device terminal (mV) | at most 12 | 6.0 | 7.1 (ff_hot) | met | signoff run signoff/wiring.toml |
| M1's source offset against its Kelvin replica (mV) | at most 1 | 0.59 | 0.73 (ss_hot) | met | signoff run signoff/wiring.toml |
| drop along d1 from RL1 to M1's drains (mV) | at most 27 | 10.0 | 11.5 (ff_hot) | met | signoff run signoff/wiring.toml |

On the extracted core S21's minimum falls at 10.6 GHz at every corner, and on the schematic at 3.1 GHz at every corner, because Cin, Cc and the choke Lc are sized against the drawn capacitance (note *Gain of the extracted core*, attempts 11 to 17); without that capacitance at s2, the 1.8 nH choke takes more of the CG stage's signal at the low edge. Every S11 maximum falls between 3.25 and 3.4 GHz on both netlists. The schematic figures come from `make results` on the schematic as it now is. The crossings of the specified ranges (tt, ff and ss at the other supply and temperature ends, with bcs and wcs passives) are in doc/crossings.md, from `make crossings` on the extracted core. `make margins` prints Vds - Vdsat of every signal and mirror device and the noise shares of the core's devices on the schematic (doc/margins.md), because the extracted netlist renumbers its devices. The model rows come from the bench `model`, which fits the model from block runs on the extracted core at each corner (see the datasheet); the schematic columns leave them out. `make tones` checks the model's IIP3 against a two-tone run on the extracted transistors at tt (note *IIP3 of the model*).

The plots in `doc/plots/` are drawn by `make plots` from `signoff sim` runs on the extracted core: S21, S11 and the noise figure at the five corners, the wake-up envelope at ss_cold and ff_hot, the supply current through an enable, a power-down and a second enable at tt and ff_hot, and the model's S21 against the transistors' at the five corners. Each names its bench, netlist and corners in its footer. The S21 against S11 plot is drawn from the points of note *S21 against S11 at the low band edge*, typed into `doc/plots/pareto.csv`.

## The npn13G2 input variant

`kitwell_hbt` (`lna/kitwell_lna_hbt.spice`, core `lna_core_hbt`) replaces M1 with a common-emitter stage of 30 single-emitter npn13G2 devices (Q1, cells/ce_stage.sch) at 7.7 mA, with a series base coil Lb (0.5 nH) and an emitter coil Le (0.08 nH). The match is the same technique: Q1's Cbc multiplied by the gain into RL1 (83 Ohm) and the common-gate input. The common-gate stage, the follower, the bias block and the coil model are the sg13_lv design's, unchanged. Q1's collector reaches the common-gate stage's 2.4 pF C01 through Cc1 (0.94 pF), so the collector sees about 0.68 pF of coupling, and Rcc (10 kOhm) holds the node between them at the collector's DC level (note *Input match of the npn13G2 variant*). The bias (cells/bias_hbt.sch) is the sg13_lv bias block with a diode replica of Q1 added: two single-emitter devices on Q1's emitter strap (Kelvin), fed from the block's pmos copy MPCS, with a base resistor Rbr of 15 times Rb1, so the base-current drop on Rb1 is copied and Q1's current tracks beta. A pmos switch shorts Rbr during the fast-charge pulse, as the switches across Rb1 do, so Q1's Vbe equals the replica's in both phases. The bias block's boost copy is not used, because it would lift the base above the replica's at the end of the pulse (note *Boost current at Q1's base*).

```
              +------------------------------ lna_core_hbt ----------------------------+
rfin --Lb-- b_in --Cin-- ce_stage --Cc1--C01-- cg_stage --Cc-- sf_buffer --Cout------- rfout
              |          Q1, RL1, Rcc           M2, RL2         Mb, Mi                  |
              |            | e1                   | s2   | pk                           |
              |          bias_hbt: bias + Q1's replica QR with Rbr                     |
              +------------|----------------------|------|-----------------------------+
                           Le                     Lc     Lpk          iref, en
                           |                      |      |
                          vss                    vss    vdd
```

The two variants side by side, worst over the five corners unless a corner is named. The extracted figures come from `signoff run signoff/kitwell.toml` and `signoff run signoff/kitwell_hbt.toml` on each drawn core (capacitance only, with the lumped coils), the variant's schematic figures from `signoff sim signoff/kitwell_hbt.toml BENCH --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on the same sizing.

| row | limit | kitwell, extracted | kitwell_hbt, extracted | kitwell_hbt, schematic | kitwell_hbt status |
|---|---|---|---|---|---|
| S21 min over the band (dB) | at least 9 | 6.38 (ss_hot), 9.36 at tt | 9.42 (ss_hot), 12.62 at tt | 11.33 (ss_hot), 13.91 at tt | met |
| S21 min with mismatch, 20 samples at tt (dB) | at least 9 | 9.10 | 12.24 | | met |
| S11 max over the band (dB) | at most -6 | -0.64 (ss_hot) | -7.36 (ff_hot), -8.19 at tt | -7.56 (ff_hot), -8.60 at tt | met |
| noise figure max over the band (dB) | at most 6 | 4.89 (ss_hot) | 3.75 (ss_hot), 2.61 at tt | 3.48 (ss_hot), 2.42 at tt | met |
| Rollett k min, 0.5 to 20 GHz | above 1 | 21.0 (ff_cold) | 29.6 (ff_cold) | | met |
| abs(delta) max, 0.5 to 20 GHz | below 1 | 0.64 (ff_cold) | 0.63 (ff_cold) | | met |
| wake-up (ns) | at most 40 | 20.1 (ss_cold) | 24.2 (ss_cold), 15.6 (ff_hot) | | met |
| power-down current at ff_hot (uA) | at most 10 | 1.29 | 0.87 | | met |
| active power at tt (mW) | at most 24 | 23.80 | 22.17 | | met |
| model against the transistors, S21 at 6 GHz (dB) | at most 1 | 0.27 (ss_hot) | 1.02 (ff_cold), 0.42 to 1.02 | | unmet (note *Model fit of the npn13G2 variant*) |
| IIP3 on the model (dBm), stretch | at least -8 | -9.48 (ss_cold) | -13.72 (ss_cold), -11.71 at tt | | missed |
| S11 max, stretch (dB) | at most -10 | -0.64 | -7.36 (ff_hot) | | missed |
| active power over 20 mismatch samples (mW), own row | at most 24 | 24.66 | 23.29 (21.09 to 23.29) | 20.74 to 23.17 | met |
| wake-up after 15 ns of power-down (ns), own row | at most 40 | 20.1 (ss_cold) | 22.4 (ss_cold), 15.6 (ff_hot) | | met |
| S21 min, 3.1 to 14 GHz (dB), own stretch row | at least 9 | | 2.49 (ss_hot), 8.54 (ff_cold), 6.01 at tt | | missed above 10.6 GHz |
| S11 max, 3.1 to 14 GHz (dB), own stretch row | at most -6 | | -7.36 (ff_hot) | | met |
| drop from the vdd pin to a device terminal (mV), own row | at most 12 | 10.27 (ff_hot) | 8.63 (ff_hot) | | met, `signoff run signoff/wiring.toml` |
| rise from the vss pin to a device terminal (mV), own row | at most 12 | 7.05 (ff_hot) | 7.05 (ff_hot) | | met, same run |
| input device's source or emitter offset against its Kelvin replica (mV), own row | at most 1 | 0.73 (ss_hot) | not measured | | open, `tool:` row in signoff/pending; the hand table in doc/layout.md gives at most about 1.3 mOhm against 0.05 Ohm |
| drop along the load net from RL1 to the device (mV), own row | at most 27 | 11.46 (ff_hot) | 14.73 (ff_hot) | | met, same run |

The variant's model figures come from the model bench with the input stage's band-pass fitted to the linear magnitude (`signoff sim signoff/kitwell_hbt.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`), the other extracted figures of the variant from the sign-off run. Above the band the variant's gain falls to 2.5 to 8.5 dB at 14 GHz, because the drawn capacitance of the shared common-gate stage and follower sets the top of the response, while S11 holds -7.4 dB or better up to 14 GHz. Its S21 at ss_hot has 0.42 dB of margin on the extracted core, after four attempts in the note *Gain of the extracted npn13G2 core*. The variant's saturation margins are in doc/margins_hbt.md (`make margins-hbt`, on the schematic) and its crossings in doc/crossings_hbt.md (`make crossings-hbt`, on the extracted core). At the crossings S21 misses at ss_hot_bcs, 8.89 dB with the npn13G2 on the fast corner of the passives, and further with the npn13G2 on the slow corner as well. It is met at the other six, and S11 holds -6.99 dB or better at all seven. The planted fault of the variant ties the replica's bases to its collector, leaving out Rbr, so Q1's current stops tracking beta and S11 must miss at ss_hot.

## Layout

The core `lna_core` (the four cells without the coils) is drawn by `layout/lna_core.tcl` and is described in `doc/layout.md`. It takes 505 x 119 um (59,985 um2, the area that `signoff run signoff/lna_core.toml` reports), and that run gives zero DRC errors and an LVS match. Its own row, S21 on the extracted core, is in the table above (lna_core repeats the amplifier's sp bench). vdd and vss are rails of TopMetal1 and TopMetal2 over the routing channel, labelled beside each stage, and every supply terminal rises to its rail on via arrays sized for its current at ff_hot; doc/layout.md tabulates each supply and signal-current path against the kit's ratings.

The capacitance-only sign-off cannot see wiring resistance, so `signoff/wiring.toml` extracts the core with resistance and runs `python3 -m kitwell wiring`, a DC run of the amplifier at its operating point, at every corner. Its rows are the project's own: the drop from the vdd pin to any device terminal on vdd and the rise on vss at most 12 mV each, M1's source offset against its Kelvin replica at most 1 mV (0.1 Ohm at 9 mA) and the drop along d1 at most 27 mV. It also prints M1's, M2's and the follower's currents. A planted fault (RL1's vdd column drawn 1 um wide) must fail the vdd drop.

The npn13G2 variant's core `lna_core_hbt` is drawn by `layout/lna_core_hbt.tcl` from the kit's own npn13G2 cell, with the same grid and rules, and both scripts source `layout/common.tcl`. Its 30 units of Q1, the two of its replica and two dummies form one row with the replica at the row's centroid, and `signoff run signoff/lna_core_hbt.toml` gives zero DRC errors and an LVS match on 677 x 120 um (81,196 um2). The wiring configuration runs it too, with its own rows. Because signoff's extraction gives the npn13G2's wires no resistance, the array's emitter and collector paths are tabulated by hand in `doc/layout.md`.

`make nwell-check` runs `layout/nwell_spacing.py` on each core's GDS, which traces every n-well through its n+ tap and the metal stack to its net and fails on two wells on different nets closer than 1.8 um (SG13G2 Layout Rules, Rev. 0.4, rule NW.b1). We keep it because the kit's deck once passed MTGP's well on bias_cs at 1.03 um from MPBS's well on vdd, since its connectivity runs through the Activ under every gate and so puts all of the core's wells on one net.

`make tm2-check` runs `layout/tm2_spacing.py` on each core's GDS, which fails where a TopMetal2 line comes within 5.0 um of a line over 5 um wide over a parallel run of more than 50 um (SG13G2 Layout Rules, Rev. 0.4, section 5.25, rule TM2.bR). The kit's deck runs this rule, but it measures each line against a copy of the wide lines, so a wide line's own copy shields it and two wide lines are never compared. Both cores keep their TopMetal2 rails 5.0 um apart, over TopMetal1 rails 2.0 um apart, and the planted fault tm2_rails_close, which draws the TopMetal2 rails 2.0 um apart, must make the check fail (`signoff run signoff/lna_core.toml`, check faults).

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 Ohm, DC-blocked on chip |
| rfout | output | RF output, 50 Ohm, DC-blocked on chip |
| en | input | enable, CMOS level to vdd, high = active; must be driven |
| iref | input | reference current, 100 uA into the pin, sunk by an nmos diode that stays on in power-down |
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | ground | substrate, coil and RF ground of both ports |

## Using it

Two commands do all of the set-up on a fresh machine, the first being the line that CI uses:

```
python3 -m pip install --no-cache-dir -q numpy scipy scikit-rf pytest
make setup
```

After them, `make sim` runs the main job at the typical corner and `make check` passes the tests and the sign-off. The other targets are below.

| command | what it does |
|---|---|
| `make sim` | netlists the cells, runs every bench of `signoff/kitwell.toml` and then of `signoff/kitwell_hbt.toml` at the typical corner and prints one line for each row of the specification for each variant (below). It exits non-zero while any row is missed at tt or cannot be judged |
| `make check` | runs the pytest suite of the reduction code, the n-well spacing check and the TopMetal2 spacing check on both drawn cores, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws lna_core and lna_core_hbt with Magic into `build/layout/lna_core.gds` and `build/layout/lna_core_hbt.gds` (`make check` does this first) |
| `make nwell-check` | checks the spacing of n-wells on different nets in both cores' GDS (`make check` does this too) |
| `make tm2-check` | checks the space beside TopMetal2 lines over 5 um wide in both cores' GDS (`make check` does this too) |
| `make layout-png` | renders them to `doc/layout.png` and `doc/layout_hbt.png` with KLayout |
| `make crossings` | runs sp, noise, supply and wake at the seven crossings of the specified ranges into `doc/crossings.md`; outside CI (`python3 tools/crossings.py --report-only` writes the report again from the last run's logs) |
| `make margins` | prints the saturation margins and the core's noise shares from the schematic into `doc/margins.md`; outside CI |
| `make crossings-hbt` | runs sp, noise, supply and wake at the same seven crossings on the npn13G2 variant's extracted core into `doc/crossings_hbt.md`; outside CI |
| `make margins-hbt` | prints Vce and Vbc of Q1 and QR, Vds - Vdsat of the bias copies and of the shared stages, the same through an enable edge, and the noise shares of the npn13G2 variant from its schematic into `doc/margins_hbt.md`; outside CI |
| `make results` | after `signoff run` and `make tones`, tabulates every row on both netlists into `doc/results.md`, with the transistors' IIP3 from `doc/tones.csv` beside the model's; outside CI |
| `make plots` | runs sp, noise and model at the five corners, wake at ss_cold and ff_hot, and supply at tt and ff_hot on the extracted core into `build/plots`, and draws S21, S11, the noise figure, the wake-up envelope, the supply current, the model against the transistors and the S21 against S11 trade into `doc/plots/` (about 20 minutes, most of it the wake bench); it also renders `doc/layout.png`; outside CI (`python3 tools/plots.py --draw-only` draws again from the last runs) |
| `make model-cards` | fits the model on the sg13_lv macro's core lna_core at the five corners and writes one card for each into `model/cards/`; outside CI |
| `make tones` | runs two tones at 6.00 and 6.01 GHz on the extracted transistors at tt, at -25 and -20 dBm (the model bench's levels), and writes their IIP3 to `doc/tones.csv`, which `make results` reads (about 30 minutes); outside CI |

`make check` is what CI runs (`.ci/run`), after which CI prints `signoff/pending`. `make signoff` runs the five configurations side by side, the two models configurations on four cores each and wiring and the two analog ones on one each, and prints how long each took. The wake-up runs dominate, so they overlap instead of queueing, and the cores add up to about eight so that each wake run, about 15 minutes alone on one core, stays well inside signoff's 30-minute time-out for one run (note *Run time of the wake bench*). On a clean clone of main at 92e7e74 with an empty HOME, .ci/run passed in 50 min 11 s on 8 cores:

| configuration | signoff run, side by side (s) |
|---|---|
| signoff/kitwell.toml | 2044 |
| signoff/kitwell_hbt.toml | 1560 |
| signoff/wiring.toml | 2948 |
| signoff/lna_core.toml | 105 |
| signoff/lna_core_hbt.toml | 65 |

The tests, the netlists, the two layouts and the n-well and TopMetal2 checks take about two minutes before them. This misses the specification's aim of 30 minutes for CI. The run took 225 minutes of processor time (its user time), about 28 minutes of the 8 cores, and wiring, on its one core, ended last. The same schedule took 65 min 26 s and 365 minutes of processor time at 240bed9, for nearly the same work, so the machine ran slower then.

Both crossing targets run only the benches that their configuration lists. A bench that the configuration lacks is named in the report together with the rows that it leaves unjudged, and a listed bench whose run prints no figures or leaves no `values.csv` fails the target. In `make margins-hbt` we also enable the amplifier after a power-down (`benches/margins_pulse_hbt.sp`), because Q1's Vce is lowest at the end of the fast-charge pulse and the timer copy MPT conducts only then. The floors of 400 mV on Q1's Vce and 50 mV on Vds - Vdsat apply at every corner, and also to the lowest values after the enable edge.

The table that `make sim` ends with is printed by `tools/glance.py`. Each row of the specification gets one line, in the limits file's order, with its figure at tt, its limit, the netlist it was simulated on (extracted or schematic) and the status that signoff itself wrote into the bench's `spec/table.md`. The tool judges nothing against the limits. The mismatch row is shown as its worst sample and the spread of its samples, and `python3 tools/glance.py --samples` lists every sample. A row that the specification holds at other corners only (pd_current, at ff_hot) reads "not at tt", and a row whose bench the configuration lacks reads "no bench". A bench that left no `values.csv` or `table.md` shows its rows as "not run" and makes the target fail, as does a line that cannot be read.

The project needs ngspice 45, xschem, Magic, KLayout's Python module (found through `$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and pytest, and the sign-off command `signoff`, which judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Reduction code

The model bench is product code of the same package (`python3 -m kitwell model`). It copies the extracted core's subcircuit with a few inner nets (M1's gate and drain, the common-gate drain, the follower's gate, source and bias line) brought out as ports, and runs the block decks of `benches/model/` through it with the header of the corner. With `--top kitwell_lna_hbt` it fits the same model to the npn13G2 input variant. Its own decks in `benches/model/hbt/` take the place of the shared ones where the input stage differs: the transfer sweep drives Q1's base b1 with its collector c1 held, the common-gate stage's input is out1 behind Cc1, and the two tones are at -35 and -30 dBm because of the variant's higher gain. The fits (`kitwell/model.py`) are tested with known answers: a pole and a band-pass put in and read back, an input network, a third-order term whose IIP3 is known in closed form, the settling of known exponentials, and the model's own S21 against its equations. A 6 GHz power sweep of the compiled model from -30 to +5 dBm, on a fitted tt card kept in `tests/cases/`, must never fall with rising input and never exceed the 12.4 dBm that a 1.32 V sine delivers into 50 Ohm.

The package `kitwell` turns what a bench writes into figures, one `name = number` line each, and exits non-zero on anything it cannot read. The S-parameter figures (S21, S11, S22, Rollett k and |delta|) are taken from a scikit-rf `Network`, but the Touchstone file is first read by our own strict reader. We keep it in front of scikit-rf because scikit-rf accepts files that a cut-off or hand-edited run leaves behind, such as a truncated last number, missing lines, a 75 Ohm reference or no option line at all. The reader follows the Touchstone defaults for fields that the option line leaves out (a line of `# GHz` alone means S parameters in MA against 50 Ohm) and refuses a reference other than 50 Ohm. Both the Touchstone and the column reader refuse any number that is not a plain decimal, such as `1_29000000e-06`, which Python's `float()` reads as 129. The sp, noise, supply and wake files must step evenly in frequency or time, and each band edge (3.1 and 10.6 GHz, and 0.5 and 20 GHz for k and |delta|) must be a sweep point, so that a missing line fails instead of being stepped over.

The noise figure uses F = 1 + (S_vin - 4kT·Rs)/(4kT0·Rs) with the constants from `scipy.constants`, and the spot figures at 3.1, 6 and 10.6 GHz must sit on sweep points (the noise bench steps 0.1 GHz). The wake-up time is the later of two settling times, against the run's own final amplitude and against the always-enabled reference run, counted from the 50% point of the last rising edge of the saved `en`. A run whose output is already within 1 dB before that edge fails, as does a reference run that is not within 1 dB of its own final amplitude over the last 10 ns before the edge, and a negative mean power-down current.
