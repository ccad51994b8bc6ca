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

The limits are the specification's, and every row that is not met is listed in `signoff/pending` with its reason. The extracted figures come from `signoff sim signoff/kitwell.toml BENCH --corner CORNER --samples 0` on the drawn core (capacitance only, the configuration that CI signs off), and the schematic figures from the same command with `--schematic` (no wire loads). `make results` writes every row at every corner from the last `signoff run` into doc/results.md.

| row | limit | extracted tt | extracted worst | schematic tt | schematic worst | status |
|---|---|---|---|---|---|---|
| S21 min over the band (dB) | at least 9 | 8.27 | 5.35 (ss_hot) | 13.05 | 10.71 (ss_hot) | unmet on the extracted core |
| S11 max over the band (dB) | at most -6 | -1.00 | -0.80 (ss_hot) | -1.11 | -0.86 (ss_hot) | unmet |
| noise figure max over the band (dB) | at most 6 | 3.87 | 5.34 (ss_hot) | 3.34 | 4.37 (ss_hot) | met |
| Rollett k min, 0.5 to 20 GHz | above 1 | 26.7 | 24.5 (ff_cold) | 22.3 | 19.8 (ff_cold) | met |
| abs(delta) max, 0.5 to 20 GHz | below 1 | 0.58 | 0.64 (ff_cold) | 0.57 | 0.63 (ff_cold) | met |
| wake-up (ns) | at most 40 | 16.7 | 21.1 (ss_cold) | 13.6 | 15.6 (ss_cold) | met |
| power-down current (uA), ff_hot | at most 10 | | 1.26 | | 1.26 | met |
| active power (mW), tt | at most 24 | 23.4 | | 23.4 | | met |

Every S21 minimum falls at 10.6 GHz, and every S11 maximum at 3.1 GHz. The drawn core loses about 5 dB at the top of the band against the schematic, mostly in the capacitance of g1 and of the CG stage's nodes, and the attempts on it are kept in the note *Gain of the extracted core*. The schematic wake-up figures were taken before the wire loads left the schematics. The crossings of the specified ranges (tt, ff and ss at the other supply and temperature ends, with bcs and wcs passives) are in doc/crossings.md, from `make crossings` on the schematic while it still carried its estimated wire loads, so they read lower than the schematic does now. `make margins` prints Vds - Vdsat of every signal and mirror device and the noise shares of the core's devices on the schematic (doc/margins.md), because the extracted netlist renumbers its devices. The model rows (agreement with the transistors, and IIP3) wait for the Verilog-A model.

## Layout

The core `lna_core` (the four cells without the coils) is drawn by `layout/lna_core.tcl` and is described in `doc/layout.md`. It takes 528 x 128 um (67,307 um2), and `signoff run signoff/lna_core.toml` gives zero DRC errors and an LVS match. Its own row, S21 on the extracted core, reads 8.27 dB at tt and 5.35 dB at ss_hot, against 13.05 dB at tt on the schematic without wire loads (note *Gain of the extracted core*).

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
| `make crossings` | runs sp, supply and wake at the seven crossings of the specified ranges (noise where S21 is lowest) into `doc/crossings.md`; outside CI |
| `make margins` | prints the saturation margins and the core's noise shares from the schematic into `doc/margins.md`; outside CI |
| `make results` | after `signoff run`, tabulates every row on both netlists into `doc/results.md`; outside CI |

`make check` is what CI runs (`.ci/run`), after which CI prints `signoff/pending`.

The project needs ngspice 45, xschem, Magic, KLayout's Python module (found through `$PYTHON_EXE`), the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3 with numpy, scipy, scikit-rf and pytest, and the sign-off command `signoff`, which judges every row of the specification at every corner. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Reduction code

The package `kitwell` turns what a bench writes into figures, one `name = number` line each, and exits non-zero on anything it cannot read. The S-parameter figures (S21, S11, S22, Rollett k and |delta|) are taken from a scikit-rf `Network`, but the Touchstone file is first read by our own strict reader. We keep it in front of scikit-rf because scikit-rf accepts files that a cut-off or hand-edited run leaves behind, such as a truncated last number, missing lines, a 75 Ohm reference or no option line at all. The reader follows the Touchstone defaults for fields that the option line leaves out (a line of `# GHz` alone means S parameters in MA against 50 Ohm) and refuses a reference other than 50 Ohm.

The noise figure uses F = 1 + (S_vin - 4kT·Rs)/(4kT0·Rs) with the constants from `scipy.constants`, and the spot figures at 3.1, 6 and 10.6 GHz must sit on sweep points (the noise bench steps 0.1 GHz). The wake-up time is the later of two settling times, against the run's own final amplitude and against the always-enabled reference run, counted from the 50% point of the last rising edge of the saved `en`. A run whose output is already within 1 dB before that edge fails, as does a negative mean power-down current.
