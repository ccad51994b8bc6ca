# Wake-up after a short power-down

The receiver can switch the amplifier off for as little as 15 ns between bursts. A pulse made only from `en` and a delayed copy of it would not fire again after such a gap, because the delayed copy has not yet tripped. Our pulse timer (CT, charged by MPT) is emptied by MTD from `en_n` instead, so every power-down re-arms the fast charge, however short it is.

## Run

A scratch copy of the wake bench under build/ holds `en` high from t = 0, low for 15 ns from 5 ns, and raises it again at 20 ns (50 % point at 20.1 ns). The reference run in the same deck keeps `en` high, and both runs are 145 ns long. The copy also reads g1, gb and the timer at the edge. It was run at ss_cold on the schematic with `signoff sim build/short/kitwell.toml wake --corner ss_cold --samples 0 -j 1`, where build/short/kitwell.toml is a scratch configuration that holds the ss_cold corner and points the wake bench at the copy, with an edge of 20.1 ns.

| figure | value |
| --- | --- |
| g1 while active | 0.723 V |
| g1 at the rising edge | 0.170 V |
| gb at the rising edge | 0.350 V |
| timer below 0.1 V, after the 50 % point of the falling `en` | 0.79 ns |
| timer at the rising edge | 0.0 V |
| pulse (`wake_pulse_ns`) | 15.5 ns |
| t_wake_ns | 15.7 |

The 15 ns gap leaves both gates far from their working points, so the wake-up needs the full pulse. It takes as long as the wake-up from a 200 ns power-down at the same corner (15.7 ns), which is the intended behaviour.
