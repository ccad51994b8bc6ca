# Wake-up after a short power-down

The receiver can switch the amplifier off for as little as 15 ns between bursts. A pulse made only from `en` and a delayed copy of it would not fire again after such a gap, because the delayed copy has not yet tripped. Our pulse timer (CT, charged by MPT) is emptied by MTD from `en_n` instead, so every power-down re-arms the fast charge, however short it is.

## Bench

The case is the bench `benches/wake_short.sp`, with a row of the configuration's own (wake_short, at most 40 ns) at ss_cold, the slowest wake-up, and ff_hot, the fastest timer. It holds `en` high from t = 0, low for 15 ns from 20 ns and high again from 35 ns, with the 6 GHz tone from 10 ns, so that the always-enabled reference run in the same deck is steady over the 10 ns before the edge. The run ends 80 ns after the edge, twice the limit. On the extracted core it reads:

| corner | t_wake_ns | pulse (wake_pulse_ns) |
| --- | --- | --- |
| ss_cold | 20.06 | 20.23 |
| ff_hot | 14.23 | 14.13 |

These come from `signoff sim signoff/kitwell.toml wake_short --corner ss_cold,ff_hot --samples 0 -j 2`, and `signoff run` judges the same row. The wake-up after 15 ns down equals the one after 200 ns down at ss_cold (20.06 ns, row wake), because the pulse fires in full after either gap, which is the intended behaviour.

An earlier scratch run of the same case, on the schematic of release 0.2, also read g1, gb and the timer at the edge: g1 had fallen from 0.723 V to 0.170 V and gb to 0.350 V, and the timer was below 0.1 V 0.79 ns after `en` fell. Those node figures were not taken again on the extracted core.
