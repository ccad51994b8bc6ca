# Gain of the extracted core

On the extracted core as first drawn, S21 at tt fell from 13.05 dB (schematic without wire loads) to 8.27 dB, both at 10.6 GHz, so the row s21 on the drawn core was missed at every corner but ff_cold. Attempts 11 to 14 below brought it to 9.82 dB at tt and 6.88 dB at ss_hot. The core was then redrawn with supply and current paths that hold at silicon (doc/layout.md), which cost about 0.4 dB, and attempts 15 to 17 and the current ratings leave it at 9.36 dB at tt and 6.38 dB at ss_hot. The transistor models are not the cause. With every capacitor of the extraction taken out, the same netlist gives 13.36 dB. The loss comes from the extracted capacitance, up to 120 fF on a node of the signal path (g1), where the schematic had carried 5 to 20 fF of estimated wire load.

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

## Attempts 8 to 13

Attempts 8 to 10 ran on copies of the same run decks, as above, with scratch scripts under build/ that were not kept. Attempts 11 to 13 were drawn: each changed the schematics and `layout/lna_core.tcl`, was built with `make netlist layout`, and was scored with `signoff sim signoff/kitwell.toml sp --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5` on the extracted core.

8. The coils alone, on the core as drawn. Lg from 0.3 to 1.0 nH at tt and ss_hot peaks at 0.45 to 0.58 nH (8.29 and 5.35 dB). Lc from 2.0 to 4.0 nH against Lpk from 1.6 to 2.6 nH at ss_hot gives at best 5.66 dB (Lc 2.0 nH, Lpk 2.3 nH).
9. The instance counts, on the core as drawn at tt, by dropping or repeating extracted fingers (the extracted capacitance of the wiring left as it was). Mb with 8, 12, 20 or 24 of its 16 fingers gives 7.78, 8.25, 8.12 and 7.90 dB, and M1 with 28 or 44 fingers 8.10 and 7.99 dB. Mi with 44 fingers instead of 34 gives 8.54 dB, but draws 1.2 mA more, which the 24 mW at tt does not allow. The sizes are at their optimum against this capacitance.
10. Which capacitance costs most. With the extracted capacitance of one net removed at a time, at tt, gb gives 11.60 dB, d2 10.46, g1 10.32, d1 9.30, s2 9.14, sb 8.90, rfout 8.44 and none 8.27. Of gb's 60 fF, the 20 fF to vss, nearly all of it Cc's bottom plate, is worth 1.34 dB. Cc (1.9 pF) is 20 times the follower's gate, and Cin (5.2 pF) far more than the gate needs, so each carries more plate than its divider needs. With both scaled on the extracted netlist together with their plate capacitance, Cc at 0.35 of its area and Cin at 0.4 give 9.37 dB at tt and 6.44 dB at ss_hot, and with Lc lowered to 1.4 to 1.6 nH about 9.9 and 7.0 dB. Lc then tunes s2 against its own capacitance near the top of the band, and below 1.4 nH the minimum moves to 3.1 GHz.
11. Drawn: Cin 37.5 um a side (2.1 pF), Cc 21 um (0.66 pF), Lc 1.5 nH.
12. Drawn: M2 as 7 RF instances of 2 fingers of 4 um (56 um as before, 14 fingers) and its replica as one 4 um finger, because the RF model adds a fixed capacitive width to every finger and the straps of 2 um fingers carry more capacitance per micron.
13. Drawn: Mi as 17 fingers of 4 um (68 um as before) and its replica as one 4 um finger.
14. Lc chosen on the worst of tt, ss_hot and the two crossings ss_hot_bcs and tt_lowv_hot (`make crossings` and copies of its run decks). With Lc at 1.5 nH, ss_hot_bcs falls to 6.41 dB at 3.1 GHz, because its bcs capacitors are smaller and the choke takes more of the CG stage's signal at the low edge. The worst of the four is 6.41 dB at 1.5 nH, 6.77 dB at 1.65 nH, 6.88 dB at 1.8 nH and 6.77 dB at 2.1 nH, so Lc is 1.8 nH (kept).

| attempt | S21 tt (dB) | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1, as drawn | 8.27 | 5.35 | 7.56 | 10.30 | 8.43 |
| 11 | 9.52 | 6.59 | 8.83 | 11.38 | 9.24 |
| 12 | 9.88 | 6.94 | 9.20 | 11.51 | 9.36 |
| 13 | 9.96 | 7.02 | 9.29 | 11.56 | 9.40 |
| 14 (kept) | 9.82 | 6.88 | 9.16 | 11.87 | 9.95 |

In attempts 11 to 13, S21's minimum sits at 10.6 GHz at tt, ss_hot and ss_cold, and at 3.1 GHz at the two ff corners, whose bcs capacitors are smaller; in attempt 14 it sits at 10.6 GHz at all five. With attempt 13 drawn, the coils were swept again (Lg 0.50 and 0.58 nH, Lc 1.3 and 1.5 nH, Lpk 2.2 and 2.4 nH at tt, ss_hot and ff_hot): no pair beats the kept one by more than 0.1 dB at one corner without losing more at another. Lc 1.3 nH gains 0.1 dB at ss_hot and loses 0.4 dB at tt and 0.5 dB at ff_hot, where the low edge falls. The smaller Cc and Cin also leave less charge for the fast-charge paths of the wake-up. With the higher gain, the noise figure at ss_hot falls from 5.34 dB to 4.93 dB in attempt 13 (`signoff sim signoff/kitwell.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 5`) and reads 4.86 dB in attempt 14 (`signoff run signoff/kitwell.toml`), both on the extracted core. Active power at tt rises from 23.4 to 23.83 mW in attempt 13, because the smaller Lc has less resistance, which lowers s2 and lets M2 draw its designed current. It is 23.77 mW in attempt 14. Both figures come from the supply bench on the extracted core, the first from `signoff sim signoff/kitwell.toml supply --corner tt,ff_hot --samples 0 -j 2` and the second from `signoff run`.

## The redrawn core, attempts 15 to 17

The supply grid on TopMetal1 and TopMetal2, the via stacks of every supply tap, RL1 beside M1 and the coil pads over their devices were drawn first, with the straps of the 4 um fingers made 1.3 um tall for three Via2 cuts a stripe. Against the core of attempt 14 this added wiring capacitance of 11 fF on d1, 8 fF on d2 and s1, 9 fF on rfout and 25 fF on sb (sums of the extracted wiring capacitance on each net), and S21 fell by about 0.4 dB at every point. Each attempt below was drawn, built with `make netlist layout`, passed DRC and LVS, and was scored with `signoff sim signoff/kitwell.toml sp --corner tt` and `--corner ss_hot`, and with `signoff sim build/crossings/crossing_NAME.toml sp --corner NAME` for tt_lowv_hot and ss_hot_bcs (the configurations that `tools/crossings.py` writes), all with `--samples 0 -j 1` on the extracted core.

15. The capacitance that the new straps put on the RF nets. The follower's current ran from Mb to Mi along the sb trunk, which therefore had been made 2 um wide. It now runs on a Metal3 bar between the two devices' straps (Mi drawn with sb on its lower strap so that the bar can step across), and the sb trunk is back to 1 um for the RF connection to Cout alone. Kept.
16. The fast-charge switches' junctions off g1. MPBS and MTGP have two fingers each and had g1 on both outer stripes; g1 is now on their shared middle stripe, which halves their junctions on M1's gate. Kept.
17. A bias that raises M1's current within the same power at tt. The copy that feeds M1's replica went from 44 to 46 fingers (M1 about 4.5 % higher) and the sink copy of the follower from 24 to 21 fingers, so the supply current fell by 0.22 mA. S21 fell by 0.17 to 0.23 dB at every point, because the follower's transconductance is worth more to the top of the band than M1's extra current. Not kept.

After attempt 16 the stage currents were brought within the kit's DC ratings (doc/layout.md): RL1 split into two 8 um halves on either side of M1, Metal4 over the d1, d2, sb and s1 straps and bars, Metal5 over M1's drains and the sb straps, and RL2 widened to 6 um. That costs 0.2 dB and is kept, because the ratings are a rule of the layout, not a trade.

| core | S21 tt (dB) | ss_hot | ss_hot_bcs | tt_lowv_hot |
|---|---|---|---|---|
| attempt 14 (release 0.3 drawing) | 9.82 | 6.88 | 7.05 | 7.63 |
| redrawn, before the attempts | 9.44 | 6.47 | 6.68 | 7.23 |
| 15 | 9.50 | 6.53 | 6.74 | 7.29 |
| 16 | 9.56 | 6.60 | 6.80 | 7.36 |
| 17 | 9.33 | 6.37 | 6.63 | 7.11 |
| 16 with the rated straps (kept) | 9.36 | 6.38 | 6.59 | 7.15 |

The minimum sits at 10.6 GHz at all four points. The first row of the table comes from the release 0.3 records, the others from the runs above.

## What sets S21 at ss_hot

At ss_hot S21 is low over the whole band, not only at its top. The supply current is 11 % below tt there (17.67 against 19.83 mA in the sp bench's operating point), because M1's diode replica gives less current at 1.08 V, and the transistors' gm per current falls at 85 C. The power limit, however, applies at tt, where 23.8 mW of the 24 mW is already used, so the current cannot be raised for the slow and hot corners without a bias that tracks them, which attempt 17 shows cannot be had by moving current between the stages. The remaining capacitance is spread over the signal path (each of gb, g1, d2, d1, s2 and sb was worth 0.5 to 0.9 dB at tt in attempt 10) and the drawn core now carries what its current ratings need. With 2.6 dB missing at ss_hot after seventeen attempts, the row is a candidate for an out-of-reach decision for the sg13_lv design, in the same way as s11. The npn13G2 input stage, whose gm per current is about five times the nmos's, is the way round it that the architecture plans.

## Open

The row s21 meets its 9 dB at tt (9.36 dB on the redrawn core) and misses at ss_hot (6.38 dB at 10.6 GHz). It stays in signoff/pending with these figures, and the crossings are in doc/crossings.md.
