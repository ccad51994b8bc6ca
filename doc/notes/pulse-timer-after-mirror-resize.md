# Pulse timer after the mirror was re-sized

The fast-charge path and the headroom repair were designed at the same time, each on its own copy of the tree. The timer copy MPT (5u/0.5u), the boost copy MPB (57u/0.5u) and the diode MNB (four of the seven fingers of MRCS) were sized against the first-cut pmos mirror (20u/0.5u per 0.1 mA) and the first-cut M1 replica. The headroom repair moved the mirror to 40u/0.3u per 0.1 mA and MRCS to two 4 um fingers, so after the two were joined MPT no longer matched the master's length and fed the timer far less than 25 uA. The pulse grew to 34.1 ns and the wake-up at ss_cold to 40.2 ns, over the specification's 40 ns (`signoff sim signoff/kitwell.toml wake --corner ss_cold --samples 0 -j 1`, schematic).

## Fix

Each copy was brought back to the geometry of what it copies: MPT is 10u/0.3u (1/16 of the 160 um master, 25 uA), MPB is 110u/0.3u (half of MPCS, 0.275 mA), and MNB is one 4 um finger, at MRCS's density. The same run then gives a pulse of 15.4 ns and a wake-up of 15.6 ns at ss_cold, and S21 at ss_hot reads 9.20 dB (`signoff sim signoff/kitwell.toml sp --corner ss_hot --samples 0 -j 1`), both on the schematic with its wire loads of that time.
