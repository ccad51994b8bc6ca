# MPCS headroom with the HBT replica

In the variant the bias block's pmos copy MPCS feeds Q1's replica QR, whose collector sits at its Vbe plus the base-current drop on its own base resistor Rbr. That is 0.89 V at ss_cold and 1.08 V, which leaves MPCS 0.19 V. With Rb1 at 1.2 kOhm (and Rbr at 15 times that) the margin Vds - Vdsat of MPCS was 48.8 mV at ss_cold, under the 50 mV that every copy must keep. At tt it was 200 mV and at ss_hot 86 mV.

MPCS's Vdsat is set by the master's gate voltage, which the variant shares with the sg13_lv design, so only the level of bias_cs could move. Two changes were tried in scratch copies of the sp run at tt, ss_hot, ss_cold and ff_hot (cell netlists edited by hand, not kept):

| change | MPCS margin at ss_cold (mV) | S21 ss_hot (dB) | S11 worst corner (dB) |
| --- | --- | --- | --- |
| as first sized, Rb1 1.2 kOhm | 48.8 | 12.79 | -7.87 |
| 45 emitters and a 3-emitter replica, same current | not simulated (Vbe about 8 mV lower) | 10.46 | -6.27 |
| Rb1 820 Ohm, Rbr 12.3 kOhm | 52.0 | 12.70 | -8.12 |

The lower current density cost 2.3 dB of S21 at ss_hot and most of the S11 margin, because 45 emitters add Cbe at the input and lower fT.

## Fix

Rb1 is 820 Ohm and Rbr 12.3 kOhm, so the base-current drop at ss_cold falls from about 11 to 8 mV. The noise figure at ss_hot went from 3.08 to 3.23 dB. With RL1 at 83 Ohm, `make margins-hbt` now gives MPCS 52 mV at ss_cold and Q1's Vce at least 0.42 V at every 1.08 V point (doc/margins_hbt.md).
