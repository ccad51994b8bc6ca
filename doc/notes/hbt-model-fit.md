# Model fit of the npn13G2 variant

The model bench fits the variant from the same blocks as the sg13_lv design, with Q1's base in place of M1's gate. On the schematic its S21 at 6 GHz agreed with the transistors within 0.07 to 0.20 dB. On the extracted core as built it read 1.02 to 1.30 dB low at every corner, over the 1 dB of the row model_s21.

Two block fits account for it at 6 GHz. The input stage's gain from the gate node to out1 rises by 14 dB from 3.1 to 8 GHz and then stays flat, which the model's band-pass (a parallel RLC) cannot follow. Fitted in dB over the band it comes out 0.39 to 0.96 dB low at 6 GHz. The input network is a series R, L and C, but the variant's input resistance falls from about 52 Ohm at 3.1 GHz to 28 Ohm at 8 GHz, because the Miller term changes with the collector load. The fitted network's reactance at 6 GHz then puts 0.48 to 0.58 dB too little voltage at rfin. The common-gate and follower fits are within 0.5 dB and partly cancel.

| attempt | change | model_s21, worst (dB) | run |
| --- | --- | --- | --- |
| 1 | as for the sg13_lv design | 1.30 (ff_hot), 1.02 to 1.30 | `signoff run signoff/kitwell_hbt.toml` |
| 2 | input stage's band-pass fitted to the linear magnitude | 1.02 (ff_cold), 0.42 to 1.02 | `signoff sim signoff/kitwell_hbt.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` |
| 3 | input network fitted to the reflection coefficient instead of the impedance | not run; on the bench's own input runs the error at rfin stays 0.51 to 0.62 dB | a scratch script on the five corners' input.txt |

Attempt 2 is kept, for the variant only, because it halves the error at four corners. The sg13_lv design keeps the fit in dB, so its figures do not move. The row stays unmet for the variant, at 1.02 dB at ff_cold. Meeting it needs an input network whose resistance follows frequency (for example a Miller branch across the model's gate node) and a first stage with a flat top, which is a change of the model's equations for both variants.
