# Input match of the npn13G2 variant

The first cut of the variant put Q1's collector straight onto the common-gate stage that the two variants share, with its 2.4 pF C01. On the schematic it gave far more gain than needed but no match: S21 was 18.1 dB at tt and 14.7 dB at ss_hot, and S11 was -2.3 and -2.0 dB, both at 3.1 GHz. The match relies on Cbc multiplied by the gain into the collector load. Through 2.4 pF the common-gate input (about 25 Ohm) sits across RL1 even at 3.1 GHz, so the load is small and reactive there and the Miller term adds little real part at the input.

A smaller coupling capacitance lets RL1 dominate the load at the low band edge. We swept it in scratch copies of the sp run (cell netlists edited by hand, not kept) with the other sizes fixed:

| coupling capacitance | S21 tt (dB) | S11 tt (dB) | S21 ss_hot (dB) | S11 ss_hot (dB) |
| --- | --- | --- | --- | --- |
| 2.4 pF (C01 alone) | 18.06 | -2.34 | 14.71 | -1.96 |
| 0.6 pF | 16.18 | -6.36 | 13.98 | -6.08 |
| 0.43 pF | 11.31 | -6.35 | 9.83 | -6.71 |

## Fix

C01 belongs to the shared cg_stage, so the variant keeps it and adds Cc1 (0.54 pF) in series in ce_stage, which couples about 0.44 pF. The node between the two capacitors then had no DC path, and the first run stopped with a singular matrix at out1. Rcc (10 kOhm, about 150 times Cc1's reactance at 3.1 GHz) across Cc1 holds out1 at the collector's DC level without current. RL1 went from 73 to 83 Ohm, Cin from 2.1 to 3 pF and Q1 from 28 to 30 emitters. Rb1 (820 Ohm) and the fast-charge path are as in the notes on MPCS's headroom and on the boost at the base.

| corner | S21 min (dB) | S11 max (dB) | NF max (dB) |
| --- | --- | --- | --- |
| tt | 14.65 | -9.50 | 2.25 |
| ss_hot | 12.75 | -8.73 | 3.20 |
| ss_cold | 15.48 | -9.35 | 1.92 |
| ff_cold | 15.62 | -9.72 | 1.63 |
| ff_hot | 13.30 | -8.00 | 2.58 |

On the drawn core Cc1 later grew to 0.94 pF and Cin to 3.7 pF, and the coils changed (note *Gain of the extracted npn13G2 core*), so the table above is the schematic at the sizing of this fix. These are schematic figures from `signoff sim signoff/kitwell_hbt.toml sp --schematic --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` and the same for the noise bench. The crossings are in doc/crossings_hbt.md (`make crossings-hbt`). The extracted figures are in the README.
