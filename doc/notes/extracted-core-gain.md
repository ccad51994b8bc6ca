# Gain of the extracted core

On the extracted core, S21 at tt falls from 13.05 dB (schematic without wire loads) to 8.27 dB, both at 10.6 GHz, so the row s21 on the drawn core is missed at every corner but ff_cold. The transistor models are not the cause. With every capacitor of the extraction taken out, the same netlist gives 13.36 dB. The loss comes from the extracted capacitance, up to 120 fF on a node of the signal path (g1), where the schematic had carried 5 to 20 fF of estimated wire load.

## What was run

The figures come from `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`, where CONFIG was a copy of `signoff/kitwell.toml` under build/ with the layout key and `parasitics = "c"` on lna_core. The sp deck was a copy of `benches/sp.sp` without its operating-point prints (v_follower and the eight saturation margins), and the noise deck a copy of `benches/noise.sp` without its per-device shares, because neither runs on an extracted netlist. The schematic figures are `signoff/kitwell.toml` itself with `--schematic`. For the share of each node, the extracted run deck was run by hand with the capacitors on one group of nets removed.

| extracted netlist, tt | S21 min (dB) | S11 max (dB) |
|---|---|---|
| as extracted | 8.27 | -1.00 |
| without any capacitance from the extraction | 13.36 | -0.97 |
| without the capacitance on d1 | 9.30 | -0.93 |
| without the capacitance on g1 | 10.32 | -1.00 |
| without the capacitance on s1 | 8.60 | -0.98 |
| without the capacitance on g_in | 8.60 | -1.00 |
| without the capacitance on d2, s2 and pk | 10.73 | -1.03 |
| without the capacitance on sb, gb and rfout | 11.90 | -1.00 |

At the five corners, with the same copies:

| corner | S21 min (dB) | S11 max (dB) | k min | abs(delta) max |
|---|---|---|---|---|
| tt | 8.27 | -1.00 | 26.7 | 0.58 |
| ss_hot | 5.35 | -0.80 | 30.3 | 0.51 |
| ss_cold | 7.56 | -0.90 | 27.9 | 0.53 |
| ff_cold | 10.30 | -1.25 | 24.5 | 0.64 |
| ff_hot | 8.43 | -1.11 | 26.6 | 0.62 |

The noise figure on the extracted core is 3.87 dB at tt and 10.6 GHz (3.34 dB on the schematic), and `benches/wake.sp`, which runs on the extracted netlist as it is, gives a wake-up of 16.7 ns at tt after about 14 minutes of simulation. The supply bench did not finish within signoff's 30 minutes on the extracted core of the previous sizes, against about 6.5 minutes on the schematic, so its run time needs a look before `signoff/kitwell.toml` can simulate the drawn core.

## Cause

Most of the capacitance is in the devices as the kit draws them and in the capacitor plates, not in the channel. We extracted the core once more with every device and its own straps but without the channel, trunks and stubs (Magic on a copy of the script under build/), and summed the capacitance on each terminal:
- each 18-finger cell of M1 has 17.2 fF on its gate, 26.1 fF on its drain and 24.1 fF on its source;
- M2 has 21.1 fF on its gate and 23.0 fF on its drain, Mb 15.7 fF on its gate and 21.6 fF on its source;
- the MIM plates carry 22 to 31 fF each on the large capacitors, the bottom plate (the second schematic pin, on Metal5) the most: 28.0 fF on g1 from Cin, 31.2 fF on rfout from Cout, 19.0 fF on gb from Cc and 23.6 fF on s2 from C01.

Our first drawing made it worse by tapping every finger of the RF transistors. With the earlier sizes (M1 of 224 um in 2 um fingers), the drain and source stubs ran side by side on Metal4 up to their trunks, d1 to s1 came to 256 fF, d2 to s2 70 fF and vdd to sb 169 fF, and S21 at tt was -1.53 dB. One 1 um stub per terminal and cell brought it to 3.69 dB, a quiet line between RF trunks to 3.73 dB, and M1 in two cells instead of four, which shortens the gate rings, to 3.97 dB. The drawing has kept all three.

## Where the top of the band is lost

On the drawn core the gain is there at mid-band (13.9 dB at 6 GHz, tt) and falls 5.7 dB from 5.6 to 10.6 GHz. An AC run of the extracted netlist at tt, driven from 2 V behind 50 Ohm into a 50 Ohm load, gives the node voltages below. It was a scratch copy of the run deck that `signoff sim signoff/kitwell.toml sp --corner tt` writes, with the ports replaced by the source, the two resistors and `ac lin 4 3.1e9 10.6e9`.

| node | 5.6 GHz (V) | 10.6 GHz (V) |
|---|---|---|
| g_in | 1.80 | 1.29 |
| g1 | 1.68 | 1.21 |
| d1 | 2.56 | 1.75 |
| s2 | 2.61 | 1.66 |
| d2 | 9.91 | 5.26 |
| gb | 9.43 | 5.01 |
| sb | 5.05 | 2.62 |
| rfout | 4.98 | 2.59 |

Of the 5.7 dB, the input takes 2.9 dB (g_in falls, because g1 holds 119 fF of extracted capacitance besides M1's gates), M1 into d1 and the C01 branch 1.0 dB, and the CG stage from s2 to d2 1.6 dB. The follower's ratio from gb to sb is flat (0.53 and 0.52), and so is the Cc divider.

## Attempts

Every attempt ran on the run decks that `signoff sim signoff/kitwell.toml sp --corner tt,ss_hot --samples 0 -j 2` writes under build/signoff/ (the extracted netlist in their cells.spice), copied to build/ and run with `ngspice -b run.sp`, with one edit each to the extracted netlist or the coil lines. Resistor changes were made on the extracted rppd instance alone, so the wiring around it stays as drawn. The unedited copy gives the same figures as `signoff sim` (attempt 1). S21 is the minimum over 3.1 to 10.6 GHz, and it falls at 10.6 GHz in every attempt.

| attempt | change on the extracted core | S21 at tt (dB) | S21 at ss_hot (dB) |
|---|---|---|---|
| 1 | none, as drawn | 8.27 | 5.35 |
| 2 | RL2 2.8 um long instead of 2.33 um | 7.79 | 4.81 |
| 3 | RL2 2.8 um long, Lpk 2.0 nH | 7.70 | 4.69 |
| 4 | RL2 1.9 um long, Lpk 2.8 nH | 8.20 | 5.41 |
| 5 | RL1 2.0 um long instead of 2.5 um | 8.15 | 5.31 |
| 6 | RL1 3.0 um long | 8.22 | 5.11 |
| 7 | bottom plates of Cin, Cc and Cout moved to the other pin (28.0 fF from g1 to g_in, 19.0 fF from gb to d2, 31.2 fF from rfout to sb, all to vss) | 8.23 | 5.32 |

A higher RL2 raises the low band (13.5 dB at 3.1 GHz in attempt 2) and loses the top, and a lower RL2 with more peaking only trades the two corners. RL1 is near its best either way. Attempt 7 shows that swapping the plates of the coupling capacitors does nothing, because each of them is a few ohms at 10.6 GHz, so both of its pins are one node at RF and the bottom plate loads the same node from either side. The plate swap was therefore not drawn.

The five corners as drawn, from `signoff sim signoff/kitwell.toml sp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 3` on the extracted core, are 8.27, 5.35, 7.56, 10.30 and 8.43 dB, all at 10.6 GHz.

## Open

The row s21 on the extracted core is missed by 0.7 dB at tt and 3.7 dB at ss_hot, and neither the coils, RL1, RL2 nor the plates of the coupling capacitors close it. The loss sits in the capacitance of g1 and of the CG stage's nodes, so what is left is the drawing of those nodes (shorter g1 and s2 trunks, Cin's bottom plate and M1's gates closer together) and M1's and M2's widths sized against the extracted capacitance. None of these was tried, and each needs `make layout` and `signoff run signoff/lna_core.toml` for DRC and LVS.
