# S21 against S11 at the low band edge

The specification asks for S21 of at least 9 dB and S11 of at most -6 dB over 3.1 to 10.6 GHz. With this topology the two trade at 3.1 GHz, and S21, the headline row, takes priority. S11 is driven to its best figure that costs no S21 at any corner, and the trade is kept below as a Pareto table.

## Why they trade

The gate is matched by Lg in series with a mostly capacitive input. A series resonance holds |S11| under -6 dB over 3.1 to 10.6 GHz only if the input looks like 50 Ohm in series with at least 0.63 pF, and -8 dB needs 0.84 pF. The Miller branch was meant to supply that capacitance and the real part at the low band edge. That needs a small C01, so that d1 sees RL1 and the gain from g1 to d1 is high, and both cost S21: a small C01 starves the common-gate stage of signal at 3.1 GHz. Every search below that was free to do so raised C01 to 2 to 3 pF.

The kept sizing is therefore in effect a plain series-L match. C01 (2.4 pF) and the choke Lc (1.8 nH) resonate at 2.42 GHz, so d1 sees about 15 Ohm at 3.1 GHz, the gain from g1 to d1 is only 0.9 to 1.5 across the band, and the Miller branch's own resonance lands near 8 GHz instead of 3.1 GHz. Seen through Cin, the gate shows 0.31 to 0.33 pF with a real part of 9 to 25 Ohm, half of what the bound needs. Even with C01 removed the Miller gain stays below gm1·RL1, about 4.5 at 1.2 V, so the gate cannot reach 0.63 pF from M1's gate-drain capacitance, and a source degeneration large enough to give 50 Ohm would cost about 12 dB of gm at 10.6 GHz. These figures are from the review of release 0.3 (doc/design_review.rst, R32), by hand and on the schematic. The row s11 is out of reach for the sg13_lv input stage together with 9 dB of S21, and carries that record in the locked limits (attempts 9 to 11 below). The npn13G2 input stage of the planned variant, with about five times the gm per current, moves the bound.

## Attempts

Attempt 1 is the sweep of release 0.1, scored at tt alone with the plain transistor model. Attempts 2 to 11 were scored at tt, ss_hot, ss_hot_bcs and tt_lowv_hot together, on the scratch search deck described in the S21 note (the same deck that agreed with `signoff sim` to 0.01 dB), with M1, M2 and Mb as RF devices. The S11 weight is the penalty per dB by which S11 at tt or ss_hot exceeds the target, against 1 per dB of S21.

| attempt | S11 target and weight | candidates | S21 min, four corners | S11 max, tt and ss_hot | NF at ss_hot |
|---|---|---|---|---|---|
| 1 | release 0.1 sweeps, tt only | 6500 to 10200 per sweep | 10.0 (tt) | -3.2 (tt) | 5.83 |
| 2 | -3 dB, 0.5 | 695 | 8.10 | -1.23 | 5.01 |
| 3 | -3 dB, 0.2 | 600 | 8.52 | -1.01 | 4.87 |
| 4 | -3 dB, 3 | 500 | 6.01 | -3.03 | 5.77 |
| 5 | -2 dB, 3 | 400 | 7.34 | -1.99 | 5.26 |
| 6 | -6 dB, 3 | 400 | 2.90 | -5.99 | 8.10 |
| 7 | -3 dB, 0.2, with 4 um fingers allowed on M1 and Mb | 300 | 9.42 | -0.87 | 4.55 |
| 8 | kept sizing (attempt 10 of the S21 note) | | 9.42 | -0.88 | 4.55 |
| 9 | -3 dB, 3, with 4 um fingers allowed | 289 | 6.66 | -3.00 | 5.68 |
| 10 | -2 dB, 3, with 4 um fingers allowed | 300 | 7.95 | -2.00 | 5.80 |
| 11 | -6 dB, 3, with 4 um fingers allowed | 300 | 3.72 | -6.01 | 7.14 |

Attempt 8's figures come from `signoff sim signoff/kitwell.toml sp --corner CORNER --samples 0 -j 1` and `signoff sim build/crossings/kitwell.toml sp --corner CORNER --samples 0 -j 1` on the schematic. The first cut with the RF model (S21 3.75 dB, S11 -3.06 dB) is dominated by every point above.

## Pareto

Worst S21 of tt, ss_hot, ss_hot_bcs and tt_lowv_hot against the worst S11 of tt and ss_hot:

| S21 min | S11 max | from |
|---|---|---|
| 9.42 dB | -0.88 dB | attempt 8 (kept) |
| 7.95 dB | -2.00 dB | attempt 10 |
| 6.66 dB | -3.00 dB | attempt 9 |
| 3.72 dB | -6.01 dB | attempt 11 |

Attempts 9 to 11 repeat 4 to 6 with the 4 um fingers of the kept sizing, which raised S21 by 0.6 to 0.8 dB at the same S11, so the table holds only those. Below -1 dB, each further dB of S11 costs 1.0 to 1.3 dB of S21, and reaching -6 dB costs about 6 dB. The kept sizing has 0.42 dB of S21 above 9 dB at ss_hot, which would buy about 0.3 dB of S11. We kept that margin for S21 instead, because the isolation junction at sb, which no netlist carries, takes 0.3 to 0.4 dB of it. S11 is therefore -0.88 dB at ss_hot (-1.13 dB at tt), worse than the first cut's -3.24 dB. The noise figure is lower than the first cut's at every corner (4.55 dB at ss_hot against 5.83 dB).

## On the extracted core

The drawn core moved both figures (note *Gain of the extracted core*). As first drawn it gave S21 of 8.27 dB at tt and 5.35 dB at ss_hot with S11 of -1.00 and -0.80 dB. Attempt 14 of that note, with Cin cut from 5.2 to 2.1 pF, Cc from 1.9 to 0.66 pF and Lc from 3.1 to 1.8 nH, gives 9.82 and 6.88 dB of S21 with S11 of -0.80 and -0.61 dB (`signoff sim signoff/kitwell.toml sp --corner tt,ss_hot --samples 0` on the extracted core). The smaller Cin takes 0.2 dB of S11 for about 1.2 dB of S21 at both corners.

One more point of the trade came from the scratch copies of the extracted run decks used for attempt 10 of that note (Cc at 0.35 of its area, Cin at 0.4, Lc 1.6 nH): C01 at 0.6 of its area gives S11 of -1.18 dB at tt and -0.90 dB at ss_hot against -0.80 and -0.60 dB, for S21 of 9.70 and 6.84 dB against 9.83 and 6.91 dB. It costs S21 at both corners, so it was not drawn.

| S21 min, tt and ss_hot | S11 max, tt and ss_hot | from |
|---|---|---|
| 6.88 dB | -0.61 dB | attempt 14 of the extracted-core note, drawn (kept) |
| 6.84 dB | -0.90 dB | attempt 10 of that note on scratch decks, with C01 at 0.6 of its area |
| 5.35 dB | -0.80 dB | the core as first drawn |

## What comes next

The trade is set at 3.1 GHz by C01 and Ls, so a match that costs no S21 needs a path that adds low-band input capacitance without starving the CG stage, which a change of sizes alone did not find. The row stays pending with its best figure, and the attempts above are its record.
