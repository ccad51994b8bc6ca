# Headroom at 1.08 V

Every transistor in the signal path and every mirror copy must keep Vds - Vdsat of at least 50 mV at ss_hot, ss_cold and tt at 1.08 V and 85 C. The sp bench prints that margin at the operating point for M1, M2, Mb, Mi, the three pmos copies and the feeder (margin_m1_mv and so on, from the model's own vsat, which is Vds less its vdss).

## What failed

The first cut missed it in the follower and the bias block. At ss_hot the sink Mi sat 49 mV below saturation, its pmos copy MPSK 113 mV below, the feeder MFD2 33 mV below and MPCG had 3 mV left. The follower's source sb is vdd less Mb's Vgs, only 0.30 V at ss_hot, and Mi ran at a high current density. The sink replica MRSK was a single 2 um finger at 0.4 mA, so its diode voltage left MPSK almost no Vsd. The pmos master (20u/0.5u per 0.1 mA) needed 0.64 V of Vsg at ss_hot, which put pgate at 0.44 V and left the feeder and its 24 um switch about 0.25 V between them.

## Fix

| device | first cut | now | why |
|---|---|---|---|
| MRSK | 2 um, 0.4 mA | 4 um (2 x 2u), 0.3 mA | runs at Mi's current density, lower diode voltage for MPSK |
| Mi | 34 um | 68 um, 17 times MRSK | same density as its replica |
| Mb | 56 um | 64 um (4 RF devices of 4 x 4u) | less overdrive, sb higher |
| pmos mirror | 20u/0.5u per 0.1 mA | 40u/0.3u per 0.1 mA | pgate 0.12 V higher at ss_hot |
| MPSK | 80u, 0.4 mA | 120u, 0.3 mA | follows the sink replica current |
| MFDSW | 24 um | 96 um | its drop at 1.08 V was what MFD2 lacked |

The gate area on pgate grows by about 14 %, and the wake-up at ss_cold is 34.9 ns (`signoff sim signoff/kitwell.toml wake --corner ss_cold --samples 0 -j 1`, schematic, without the fast-charge path).

## Result

Margins in mV on the kept sizing, from `signoff sim signoff/kitwell.toml sp --corner CORNER --samples 0 -j 1` (and build/crossings/kitwell.toml for tt_lowv_hot), on the schematic:

| corner | M1 | M2 | Mb | Mi | MPCS | MPCG | MPSK | MFD2 |
|---|---|---|---|---|---|---|---|---|
| tt | 267 | 333 | 466 | 204 | 312 | 254 | 283 | 268 |
| ss_hot | 160 | 217 | 486 | 66 | 143 | 82 | 113 | 82 |
| ss_cold | 217 | 282 | 548 | 65 | 159 | 106 | 132 | 137 |
| tt_lowv_hot | 169 | 224 | 426 | 99 | 193 | 134 | 164 | 133 |

Two things did not come out as planned. Mi's Vdsat (the model's vdss) is 0.27 V at ss_hot, not the 0.15 V that the plan aimed for. The PSP model still gives 0.19 V at a quarter of this density, where Mi's current would fall to a quarter, so we held the margin with Mb's width instead. The shorter pmos mirror also tracks its master less well at low Vsd. At ss_cold MPCS delivers 0.49 mA and MPCG 0.31 mA against the master's 0.39 mA scaled (0.54 and 0.36 mA), which is 10 to 12 % low where the first cut was 6 to 7 % low. The corner figures above already include it.

The lower halves of the stacked iref diode and feeder (MREF1, MFD1) run in the linear region on purpose, at matched Vds (0.21 and 0.20 V at ss_hot, 0.16 and 0.15 V at ss_cold), as described in the bias note. They are not listed above.
