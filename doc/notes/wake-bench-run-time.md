# Run time of the wake bench

With M1, M2 and Mb as repeated RF instances, the old wake bench (two 120 ns runs at a 4 ps step) took 112 s at tt instead of 23 s, and the bench that starts from a real power-down (two 345 ns runs) took 7 min 48 s on the schematic. ngspice limits its step to the print step when no maximum step is given, so the 200 ns of power-down ran at 4 ps although nothing in it needs that.

## Fix

The tone now starts 20 ns before the enable edge, and both runs give a maximum step of 20 ps (at least eight points per tone period). The same deck then took 2 min 33 s at tt with the same wake-up (11.40 ns), and the reference amplitude read 0.14 dB lower in both runs alike, which the settling criterion does not see (scratch copies of the bench under build/, schematic, `signoff sim ... wake --corner tt --samples 0 -j 1`). The wake reduction reads the leakage in the last 10 ns before the edge for the same reason.

On the extracted core one corner takes about 13 minutes with the other benches running beside it. The whole of .ci/run on a clean clone of main (with both configurations) took about 20 minutes on 8 cores, with the spec check of signoff/kitwell.toml at 780 s.

## Shorter power-down in the bench

With the npn13G2 variant's configuration beside the sg13_lv one, CI ran both wake benches at five corners, and with two runs of 345 ns each the whole of .ci/run would have passed 30 minutes. In the bench's saved nodes every bias line and gate is within 0.1 mV of its powered-down value 60 ns after en falls, at ss_cold on both cores, so the rest of the 200 ns power-down changed nothing. The bench now powers down for 70 ns, enables at 90 ns and ends 80 ns after the edge, at 170 ns. With the edge at 120 ns, both configurations' sign-off runs gave the same wake-up at every corner as the 345 ns bench (20.06 ns at ss_cold on the sg13_lv core). With the edge at 90 ns every corner of both cores is again the same, except the sg13_lv core at ff_hot, which now reads 14.23 ns against 14.39 ns, one 6 GHz tone period sooner and the same as after the 15 ns power-down. Its saved bias lines and gates are the same at 89 and 99 ns within 0.01 mV, so the envelope there sits on the 1 dB line within a period, and ss_cold still sets the row (both from `signoff run` in .ci/run).

The mismatch power row needs only the enabled part of the supply bench, so it runs on `supply_active`, the supply bench's first 100 ns, and the 500 ns supply bench runs at the five corners alone. With these, and with the configurations running side by side in `make signoff`, .ci/run on a clean clone took 27 min 52 s (the README gives each configuration's time).

## Time-out with 24 runs on 8 cores

`make signoff` gave the two model configurations eight cores each, wiring four and the two drawn cores two each, so up to 24 ngspice runs shared the 8 cores. On a clean clone of main at 8930934, .ci/run took 49 min 25 s and failed: every wake run of both model configurations was still in its second transient (the always-enabled reference run) when signoff's 30-minute time-out for one run stopped it, so the wake row had no value at any corner. The same bench alone on one core took 14 min 40 s at tt and gave the same wake-up, 16.39 ns (`signoff sim signoff/kitwell.toml wake --corner tt --samples 0 -j 1`, extracted), so three runs to a core need about 44 minutes. The cores per configuration were set on a machine about twice as fast, where the same schedule had passed in 27 min 52 s.

## Cores per configuration

The configurations still run side by side, but their cores add up to about the machine's: four for each model configuration and one each for wiring and the two drawn cores. That is at most 11 runs on 8 cores while the drawn cores' DRC and LVS run, and 9 after, so each wake run keeps nearly a core of its own. No bench, limit or time-out was changed. On a clean clone of main at 240bed9, .ci/run then passed in 65 min 26 s, every wake run ended inside the time-out, and every planted fault was caught (the README gives each configuration's time). That is still over the 30 minutes that CI aims at: the run took 365 minutes of processor time, at least 46 minutes on 8 cores, and wiring on its one core (3821 s) ended last.
