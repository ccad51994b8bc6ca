# S21 at ss_hot

S21 at 10.6 GHz is the figure that falls furthest between tt and ss_hot (1.08 V, 85 C), because gm1 and the follower's gm both drop with mobility and supply. Every sizing below is scored at tt, ss_hot, ss_hot_bcs (ss transistors at 1.08 V and 85 C with bcs passives) and tt_lowv_hot (tt at 1.08 V and 85 C) together, as the minimum S21 over 3.1 to 10.6 GHz at the worst of the four, with the noise figure at ss_hot in the score. The S11 side of the trade is in the note on gain and match.

## Where the gain goes

On the kept sizing at tt, an AC run with 50 Ohm at both ends shows the follower as the largest single loss. From gb to sb it gives about -5 dB into 50 Ohm at every frequency in band, where the CG stage gives 12.0 to 12.8 dB from d1 to d2 and M1 1.6 to 3.9 dB from its gate to d1 (3.1, 6.85 and 10.6 GHz, scratch AC deck on the kept sizes). At 10.6 GHz the gate capacitance of M1 and Mb under the pre-layout estimate sets the roll-off, and at ss_hot_bcs the low band edge (3.1 GHz) becomes the minimum, because the bcs capacitors are smaller. The follower's gain grows with its gm, but its width loads pk and its current is capped by Mi's headroom at 1.08 V, so it ends up where the 24 mW and the 50 mV margin meet.

## Attempts

Attempts 4 to 8 and 10 were scratch searches. The search deck held the lna_core netlist with M1, M2 and Mb each as one RF instance with m equal to the instance count, the bias block's real mirrors and replicas, the coil model and the sp and noise benches. It gave the same S21, S11 and margins as `signoff sim` on the schematic to 0.01 dB at tt and ss_hot. Each search was a seeded random local search over 15 to 19 sizes (M1, M2 and Mb instance counts, the M1 and M2 currents, RL1, RL2, C01, Cc, Cin, Cout, Mi's width, the sink replica's width, the finger widths of M1 and Mb, Lg, Ls, Lc and Lpk), with penalties for any margin under 50 mV (65 mV in attempts 8 and 10) at the three 1.08 V corners, power over 23.5 mW at tt, NF over 5.8 dB at ss_hot, k or delta out of limits, and a weak penalty for S11 above -3 dB. The scripts were scratch work and are not kept in the tree. Every kept sizing was then confirmed with `signoff sim` at the corners below.

| attempt | what changed | candidates | tt | ss_hot | ss_hot_bcs | tt_lowv_hot | NF at ss_hot |
|---|---|---|---|---|---|---|---|
| 1 | first cut, plain transistor model | | 10.01 | 7.36 | 7.15 | 7.85 | 5.83 |
| 2 | first cut with M1, M2 and Mb as RF devices | | 6.61 | 3.98 | 3.75 | 4.48 | 7.78 (search deck) |
| 3 | headroom repair alone (Mb 5 instances, Mi 40 um, sink replica 4 um at 0.3 mA, pmos mirror 40u/0.3u per 0.1 mA, 96 um feeder switch) | | 5.98 | 3.74 | | | |
| 4 | search from attempt 3 | 695 | 10.62 | 8.10 | 8.10 | 8.60 | 5.01 |
| 5 | search with the M1 replica at about 0.5 mA | 600 | 11.24 | 8.53 | 8.52 | 9.11 | 4.87 |
| 6 | as 5, with Cin, Cout and wider C01 and Cc free | 500 | 11.59 | 8.83 | 8.85 | 9.45 | 4.75 |
| 7 | as 6, capacitors held to at most 45 um a side (60 and 70 um for Cout and Cin) | 400 | 11.47 | 8.74 | 8.78 | 9.34 | 4.80 |
| 8 | as 7, sink replica width free, margins of 65 mV | 350 | 11.40 | 8.80 | 8.87 | 9.32 | 4.60 |
| 9 | attempt 8 with Cin and Cc back at 5.2 pF and 1.9 pF | | 11.35 | 8.74 | 8.65 | 9.26 | 4.61 |
| 10 | search from 9 with Cin and Cc held there, and finger widths of M1 and Mb free (2 to 4 um) (kept) | 300 | 12.03 | 9.42 | 9.59 | 9.95 | 4.55 |

Attempts 2, 9 and 10 come from `signoff sim signoff/kitwell.toml sp --corner CORNER --samples 0 -j 1` on the schematic, and from `signoff sim build/crossings/kitwell.toml sp --corner CORNER --samples 0 -j 1` for the two crossings, where build/crossings/kitwell.toml is the project configuration without the lock include and with the seven crossing corners. Their NF column is from the noise bench run the same way. Attempt 1 is from the review of release 0.1. Attempts 3 to 8 were run on the search deck only, attempt 3 at tt and ss_hot alone.

Attempt 6 was not kept because it pushed every capacitor to its bound. The kit's cap_cmim model has no bottom-plate capacitance, so the search saw a 7 pF capacitor as free. Attempt 9 restores the first cut's Cin and Cc, because the fast-charge paths of the wake-up are sized for those charges, and it costs 0.06 dB at ss_hot and 0.2 dB at ss_hot_bcs. Attempt 10 found the lever that the others lacked. The RF model adds a fixed 0.48 um to the capacitive width of every finger, so 4 um fingers on M1 and Mb carry less capacitance per micron of drive than 2 um ones, and the search settled on 4 um for both.

## Kept sizing (attempt 10)

| device | first cut | kept |
|---|---|---|
| M1 | 112 fingers of 2 um, 7.8 mA | 9 RF instances of 4 fingers of 4 um (144 um), 9.2 mA |
| RL1 | 70 Ohm, 8 um wide | 73 Ohm, 9.8 um wide |
| C01 | 0.83 pF | 2.4 pF |
| M2 | 20 fingers of 2 um, L 0.14 um, 3.3 mA | 7 RF instances of 4 fingers of 2 um (56 um), L 0.13 um, 4.2 mA |
| RL2 | 125 Ohm, 4 um wide | 138 Ohm, 5 um wide |
| Mb | 28 fingers of 2 um | 4 RF instances of 4 fingers of 4 um (64 um) |
| Mi | 34 um, 17 fingers | 68 um, 34 fingers, 4.6 mA |
| Cout | 3.0 pF | 5.4 pF |
| Lg, Ls, Lc, Lpk | 0.96, 0.139, 4.37, 2.63 nH | 0.58, 0.03, 3.10, 2.30 nH |

The M1 replica is 2 of M1's 36 fingers (1:18) at 0.54 mA, and the other bias changes for the headroom at 1.08 V are in the note on headroom. Cin (5.2 pF) and Cc (1.9 pF) are as in the first cut.

Since then the resistors have kept their values but not their widths, because a head of rppd has one contact row and carries at most 0.88 mA per um: RL1 is 16 um wide and 4.25 um long (73 Ohm, drawn as two 8 um halves on either side of M1) and RL2 5.5 um by 2.59 um (135 Ohm). The M1 replica now has its source on M1's source strap (s1) instead of vss, so it shares M1's source path. Cin, Cc and Lc were later sized against the drawn capacitance (note *Gain of the extracted core*).

S21 now holds 9 dB at every locked corner and at both crossings, with 0.42 dB to spare at ss_hot and 0.59 dB at ss_hot_bcs. The margin is thin against two things the schematic does not see. The isolation junction at sb costs 0.3 to 0.4 dB with a compact well (see the note on it), and the extracted wiring will replace the pre-layout estimate that the peaking was tuned against.
