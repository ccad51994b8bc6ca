# Active power over the mismatch samples

The specification's power row judges the typical corner, where the redrawn core draws 23.80 mW (19.83 mA at 1.2 V, supply bench on the extracted core, `signoff run signoff/kitwell.toml`). An untrimmed part must hold the limit whatever its mismatch, so the configuration has a row of its own, power_mismatch, on the supply bench over the 20 fixed-seed mismatch samples at tt. It reads 22.84 to 24.66 mW, and 6 of the 20 samples exceed 24 mW. The row stands in signoff/pending.

## Why the bias was not re-centred

The spread comes from the mirrors: the iref feeder and the pmos master move every stage together, and each replica moves its own stage. The samples have a mean of 23.79 mW and a standard deviation of 0.48 mW, and the highest sits 1.8 deviations above the mean, so every sample holds only if the mean falls by about 0.55 mA, to near 23.1 mW.

Taking that current from the stages costs gain. Attempt 17 of the note *Gain of the extracted core* moved 0.22 mA out of the follower and lost 0.23 dB of S21 at every corner, so 0.55 mA would cost about 0.5 dB at tt. S21 at tt is 9.36 dB and its worst mismatch sample 9.10 dB, so s21_tt would then fail in its mismatch samples, which a project row must not cause.

Taking it from the bias overhead (the replicas draw about 1.1 mA and the master 0.4 mA) changes what sets the ratios. A replica at half current needs half the width, which for M2's and Mi's single-finger replicas means a 2 um finger against 4 um fingers in the devices they copy, and M1's replica would lose its one shared source stripe, which the Kelvin source offset relies on. A master at half current and half area raises the spread that is common to every stage, which is the spread this row judges.

## Attempts

1. Current moved out of the follower into M1 (attempt 17 of the note *Gain of the extracted core*): the supply current at tt fell by 0.22 mA, from 19.83 to 19.60 mA, and S21 fell by 0.23 dB at tt and 0.17 to 0.23 dB at ss_hot and the two crossings. It was scored on S21 alone, without the 20 mismatch samples of the power row, and not kept.

That is the only attempt made on this row. The lever that remains is the spread itself: larger feeder and master devices at the same currents, which is not tried yet.
