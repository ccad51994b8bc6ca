# Gain of the extracted npn13G2 core

The variant met S21 with 3 to 6 dB to spare on the schematic (12.75 dB at ss_hot), but the first drawn core gave 5.55 dB at ss_hot, at 10.6 GHz. The schematic has no wire capacitance, and the gain of both the input stage and the common-gate stage falls at the top of the band once it is there. At ss_hot, from rfin to out1 the extracted core lost 1.7 dB against the schematic at 10.6 GHz, and from out1 to d2 2.8 dB. Taking the wire capacitance out of the extracted netlist again, net by net, gave back 4.8 dB on the nets that the variant shares with lna_core (the common-gate stage and the follower carry the same capacitance there) and 2.0 dB on the variant's own nets. Its own largest are b1 (150 fF), e1 (157 fF) and c1 (138 fF, 42 fF of it to e1).

We kept the stages and moved the gain from the bottom of the band, where the variant had plenty, to the top. Every figure below is the worst S21 over the five corners, at ss_hot, on the extracted core. Figures marked as scratch come from copies of the sp run's extracted netlist with the coil values, or the capacitor sizes in the extracted cells, edited by hand (not kept).

| attempt | change | S21 at ss_hot (dB) | worst S11 (dB) |
| --- | --- | --- | --- |
| 0 | first drawing | 5.55 | |
| 1 | C01, Cc and Cc1 placed over their own stages in the top row | 7.12 | -8.08 (ff_hot) |
| 2 | coils alone, Lb 0.45 nH and Lc 1.2 nH (scratch, tt and ss_hot only) | 8.51 | -8.18 (ss_hot) |
| 3 | Cc1 0.54 to 0.94 pF, Cin 3 to 3.7 pF, Lb 0.5 nH, Lc 1.1 nH, Le 0.09 nH, drawn | 9.10 | -7.45 (ff_hot) |
| 4 | on attempt 3's drawing, Lc 1.0 nH and Le 0.08 nH | 9.42 | -7.36 (ff_hot) |

A larger Cc1 couples more of the collector current into the common-gate stage at 10.6 GHz, and the smaller base coil moves the input resonance up. Both cost S11 at the low edge, which the variant can spare. Lpk was left at 2.3 nH, because 1.4 to 3.3 nH all gave less. A Cc1 of 32 um side (1.5 pF) gave 9.65 dB but S11 of -5.77 dB at ss_hot (scratch). Attempt 1 is the layout's own change (Drawn cores, section The npn13G2 core), attempt 3 comes from `signoff run signoff/lna_core_hbt.toml`, and attempt 4, as built, from `signoff run signoff/kitwell_hbt.toml` (S21 of 12.62, 9.42, 12.23, 14.26 and 11.39 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot). On the schematic the same sizing gives 13.91, 11.33, 14.65, 15.58 and 12.74 dB, all at 3.1 GHz.

At the crossings of the specified ranges, as `make crossings-hbt` runs them (doc/crossings_hbt.md), the same sizing misses only at ss_hot_bcs, with 8.89 dB. That crossing puts the mos devices on their slow corner and the resistors, capacitors and the npn13G2 on the fast corner of the passives, at 1.08 V and 85 C. With the npn13G2 on its slow corner as well, S21 misses further. The four attempts above were scored at the five corners only.
