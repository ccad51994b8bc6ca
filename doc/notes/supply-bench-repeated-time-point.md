# Repeated time point in the supply bench

Once M1, M2 and Mb became RF transistors, the supply bench stopped giving figures at tt. The transient itself finished, but its output held the same time twice (120.26 ns, about 20 ns after en falls), and the supply reduction refuses a time axis that does not increase. So p_active_mw and i_pd_ua were not measured. The RF model is the kit's non-quasi-static PSP variant, and ngspice cuts its timestep hard while the gates discharge. With the first-cut sizes the same deck had not got past 122.4 ns after six minutes, when it was stopped.

We added `interp` to the deck's `.options`, so that ngspice writes its output on the 0.1 ns tstep grid. The run then writes 4001 increasing points. On the kept sizes the bench gives 23.43 mW and 0.015 uA at tt, the same current as the sp bench's operating point (19.53 mA at 1.2 V), and 0.99 uA of power-down current at ff_hot. A scratch copy of the deck was run by hand with `ngspice -b` for the first check, and the bench was then run with `signoff sim signoff/kitwell.toml supply --corner tt --samples 0 -j 1` and `--corner ff_hot`, on the schematic.
