# Kitwell

Kitwell is a 3.1 to 10.6 GHz low-noise amplifier hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for an impulse-radio UWB receiver that powers it down between bursts. A common-source stage (M1) takes the signal from a Miller-feedback input match made of only a series gate coil Lg and a source coil Ls. The rest of the match comes from M1's own gate-drain capacitance, multiplied by the gain into the RC load at its drain: the rppd resistor RL1 in parallel with the common-gate stage's input, seen through the coupling capacitor C01. The common-gate stage (M2) has a resistive load with one shunt-peaking coil, and a source follower (Mb, Mi) drives the 50 Ohm output. A bias block mirrors the bench reference current into every gate and pulls the gates low when `en` falls.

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

The leaf cells are xschem schematics in `cells/`, the top level and the lumped coil model (Q = 10 at both band edges) are hand-written SPICE in `lna/`, the testbenches are plain ngspice decks in `benches/`, and the Python package `kitwell/` reduces what the decks write. The review of the plan, with the test or run that covers each finding, is in `doc/design_review.rst`, and the design failures met on the way are in `doc/notes/`.

## Results

Every figure below comes from the schematic, from `signoff sim signoff/kitwell.toml BENCH --corner CORNER` on this tree, because `signoff/kitwell.toml` does not simulate the drawn core yet. They were taken while the leaf schematics still carried their estimated wire loads, which left them when the core was drawn, so the schematic now reads higher (S21 of 13.05 dB at tt). The limits are the specification's. Rows that are not met are listed in `signoff/pending` with their reasons.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| S21 min over the band (dB) | at least 9 | 9.76 | 7.10 | 8.88 | 11.30 | 9.72 | unmet at ss_hot and ss_cold |
| S11 max over the band (dB) | at most -6 | -3.23 | -2.59 | -3.12 | -3.86 | -3.31 | unmet at every corner |
| noise figure max over the band (dB) | at most 6 | 4.77 | 5.95 | 4.05 | 3.79 | 5.49 | met |
| Rollett k min, 0.5 to 20 GHz | above 1 | 38.9 | 47.4 | 45.4 | 35.4 | 37.6 | met |
| abs(delta) max, 0.5 to 20 GHz | below 1 | 0.75 | 0.70 | 0.72 | 0.79 | 0.78 | met |
| wake-up (ns) | at most 40 | 13.6 | 14.7 | 15.7 | 12.7 | 12.4 | met |
| power-down current (uA) | at most 10, at ff_hot | 0.019 | 0.027 | 0.0033 | 0.014 | 0.98 | met |
| active power (mW) | at most 24, at tt | 21.8 | 16.7 | 16.4 | 26.4 | 27.1 | met |

With 20 fixed-seed mismatch samples at tt (sp bench), S21 min ranges from 9.54 to 9.95 dB, so the mismatch row is met. The wake-up at the seven crossings of the specified ranges reads 11.4 to 15.9 ns (worst at ss_highv_cold), from a scratch configuration that holds those corners. The fast-charge path and its cost in gain are described in `doc/notes/fast-charge-switches.md` and `doc/notes/fast-charge-loading.md`. The model rows (agreement with the transistors, and IIP3) wait for the Verilog-A model. At tt the worst S21 is at 10.6 GHz, the worst S11 at 3.1 GHz, and the worst noise figure at 10.6 GHz, where M2 and M1 make the largest device shares of the output noise after the source (26 % and 11 %, printed by the noise bench).

## Layout

The core `lna_core` (the four cells without the coils) is drawn by `layout/lna_core.tcl` and is described in `doc/layout.md`. It takes 528 x 128 um (67,307 um2), and `signoff run signoff/lna_core.toml` gives zero DRC errors and an LVS match. Its row on the extracted core is not measured by that run yet, and on a copy of the sp deck S21 on the extracted core is 8.27 dB at tt and 5.35 dB at ss_hot, against 13.05 dB at tt on the schematic without wire loads (`doc/notes/extracted-core-gain.md`).

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 Ohm, DC-blocked on chip |
| rfout | output | RF output, 50 Ohm, DC-blocked on chip |
| en | input | enable, CMOS level to vdd, high = active; must be driven |
| iref | input | reference current, 100 uA into the pin, sunk by an nmos diode that stays on in power-down |
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | ground | substrate and RF ground |

## Using it

The commands below do all of the set-up on a fresh machine (the Python packages are installed with pip when missing):

| command | what it does |
|---|---|
| `make sim` | netlists the cells and runs every bench at the typical corner, then prints the table of figures; it exits non-zero while any row is missed at tt |
| `make check` | runs the pytest suite of the reduction code, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws lna_core with Magic into `build/layout/lna_core.gds` (`make check` does this first) |
| `make layout-png` | renders that GDS to `doc/layout.png` with KLayout |

`make check` is what CI runs (`.ci/run`), after which CI prints `signoff/pending`.

The project needs ngspice 45, xschem, Magic, KLayout's Python module (found through `$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and pytest, and the sign-off command `signoff`, which judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Reduction code

The package `kitwell` turns what a bench writes into figures, one `name = number` line each, and exits non-zero on anything it cannot read. The S-parameter figures (S21, S11, S22, Rollett k and |delta|) are taken from a scikit-rf `Network`, but the Touchstone file is first read by our own strict reader. We keep it in front of scikit-rf because scikit-rf accepts files that a cut-off or hand-edited run leaves behind, such as a truncated last number, missing lines, a 75 Ohm reference or no option line at all. The reader follows the Touchstone defaults for fields that the option line leaves out (a line of `# GHz` alone means S parameters in MA against 50 Ohm) and refuses a reference other than 50 Ohm.

The noise figure uses F = 1 + (S_vin - 4kT·Rs)/(4kT0·Rs) with the constants from `scipy.constants`, and the spot figures at 3.1, 6 and 10.6 GHz must sit on sweep points (the noise bench steps 0.1 GHz). The wake-up time is the later of two settling times, against the run's own final amplitude and against the always-enabled reference run, counted from the 50% point of the last rising edge of the saved `en`. A run whose output is already within 1 dB before that edge fails, as does a negative mean power-down current.
