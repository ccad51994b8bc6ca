# Fast-charge devices load the signal path

Every device of the fast-charge path that touches g1 or gb is off in normal operation, but its junction and overlap capacitance stays on the node. Our first sizes cost 0.2 to 0.36 dB of S21 over the corners and raised the noise figure at ss_hot from 5.83 to 6.04 dB, over the specification's 6 dB.

gb is the sensitive node. Cc (1.9 pF) is far larger than anything at gb, so whatever capacitance sits on gb appears almost in full at d2, and so at pk, where Lpk (2.63 nH) resonates near 10.6 GHz with only about 86 fF. A few femtofarads move that peak down and take the top of the band with it. A 4 um pmos across Rgb cost 0.37 dB of S21 at tt, a 16 um one 1.45 dB, and a plain 10 fF capacitor from gb to vdd 1.1 dB. At g1 the same capacitance matters less, because g1 already carries Cin and M1's own capacitance, but it lowers the first stage's transconductance at 10.6 GHz, and that is what moves the noise figure.

## Fix

MSW is 2 um with two fingers, so gb sits on its small inner diffusion, and it has its own driver (MFC6) rather than sharing `charge_n` with the switches at g1. The devices at g1 were made as small as the wake-up allows, and the pulse was lengthened to make up for the smaller boost current.

| device | first size | as built |
| --- | --- | --- |
| MSW | 4u, 1 finger | 2u, 2 fingers |
| MTGN | 4u | 1u, 2 fingers |
| MTGP | 8u | 2u, 2 fingers |
| MPBS | 16u | 8u, 2 fingers |
| MNB | 14u, 7 fingers | 8u, 4 fingers |
| MPB | 100u (0.5 mA) | 57u (0.29 mA) |
| CT | 0.34 pF | 0.43 pF |

| figure | before the fast-charge path | first sizes | as built |
| --- | --- | --- | --- |
| S21 at tt (dB) | 10.01 | 9.68 | 9.76 |
| S21 at ss_hot (dB) | 7.36 | 7.00 | 7.10 |
| S21 at ss_cold (dB) | 9.13 | 8.79 | 8.88 |
| noise figure at ss_hot (dB) | 5.83 | 6.04 | 5.95 |
| noise figure at tt (dB) | 4.67 | 4.85 | 4.77 |
| t_wake_ns at ss_cold | 37.4 | 13.4 | 15.7 |

Every figure in the second table comes from the schematic, with `signoff sim signoff/kitwell.toml sp --corner tt,ss_hot,ss_cold --samples 0 -j 2` and the same command for the noise and wake benches. The first column holds the figures that the README printed before the fast-charge path was added. The single-device figures in the second paragraph come from a scratch copy of the sp bench at tt with the cell netlists edited by hand, which is not kept. In the same scratch runs, a 1 um MSW with the other sizes as built gave back 0.07 dB at tt and reached 8.95 dB at ss_cold, still short of 9 dB, while the wake-up at ss_cold grew to 21.6 ns because gb charged more slowly. Any later retuning of Lpk or RL2 should count the capacitance that MSW leaves on gb.
