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

Every figure below comes from the schematic, from `signoff sim signoff/kitwell.toml BENCH --corner CORNER` on this tree, because `signoff/kitwell.toml` does not simulate the drawn core yet. The limits are the specification's. Rows that are not met are listed in `signoff/pending` with their reasons.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | status |
|---|---|---|---|---|---|---|---|
| S21 min over the band (dB) | at least 9 | 10.01 | 7.36 | 9.13 | 11.43 | 9.85 | unmet at ss_hot |
| S11 max over the band (dB) | at most -6 | -3.24 | -2.60 | -3.13 | -3.88 | -3.32 | unmet at every corner |
| noise figure max over the band (dB) | at most 6 | 4.67 | 5.83 | 3.97 | 3.72 | 5.38 | met |
| Rollett k min, 0.5 to 20 GHz | above 1 | 37.7 | 46.0 | 44.1 | 34.3 | 36.4 | met |
| abs(delta) max, 0.5 to 20 GHz | below 1 | 0.75 | 0.70 | 0.72 | 0.79 | 0.78 | met |
| wake-up (ns) | at most 40 | 27.4 | 35.9 | 37.4 | 20.7 | 19.7 | met |
| power-down current (uA) | at most 10, at ff_hot | 0.012 | 0.019 | 0.0001 | 0.0055 | 0.79 | met |
| active power (mW) | at most 24, at tt | 21.8 | 16.7 | 16.4 | 26.4 | 27.1 | met |

With 20 fixed-seed mismatch samples at tt (sp bench), S21 min ranges from 9.85 to 10.17 dB, so the mismatch row is met. The model rows (agreement with the transistors, and IIP3) wait for the Verilog-A model. At tt the worst S21 is at 10.6 GHz, the worst S11 at 3.1 GHz, and the worst noise figure at 10.6 GHz, where M2 and M1 make the largest device shares of the output noise after the source (26 % and 11 %, printed by the noise bench).

## Layout

The core `lna_core` (the four cells without the coils) is drawn by `layout/lna_core.tcl` and is described in `doc/layout.md`. It takes 402 x 120 um (48,093 um2), and `signoff run signoff/lna_core.toml` gives zero DRC errors and an LVS match. Its row on the extracted core is not measured yet, and S21 on the extracted core is far below the schematic's (3.97 dB at tt, `doc/notes/extracted-core-gain.md`).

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
