# Boost current at Q1's base

The first cut of ce_stage copied the sg13_lv design's fast-charge path whole: besides the switches across Rb1, the bias block's boost copy MPB (0.29 mA) fed b1 through MPBS during the pulse, and a one-emitter diode QNB sank it. `make margins-hbt` showed two faults at the 1.08 V points. MPB's Vds - Vdsat fell to -41 mV at ss_hot, -44 mV at ss_cold, -17 mV at tt_lowv_hot and -35 mV at ss_hot_bcs, because b1 sits near 0.85 V where M1's gate sat near 0.55 V. The boost also lifted b1 above the replica's base, so Q1's Vce dipped to 349 mV at ss_hot and 360 mV at tt_lowv_hot at the end of the pulse.

## Fix

ce_stage has no boost path. During the pulse the base charges from the replica's current alone, through the switches across Rb1 and Rbr, so b1 settles exactly at the replica's base. The bias block is shared unchanged, so MPB stays in it with its drain on vdd and carries no current. On the schematic, with the probe's coils, the wake-up was then 18.1 ns at ss_cold and 11.2 ns at ff_hot (`signoff sim signoff/kitwell_hbt.toml wake --schematic --corner ss_cold,ff_hot --samples 0`). With the boost, and with Rb1 at 1.2 kOhm and RL1 at 86 Ohm, it had been 14.6 and 11.6 ns. On the extracted core as built it is 24.2 ns at ss_cold and 15.6 ns at ff_hot (`signoff run signoff/kitwell_hbt.toml`). Q1's lowest Vce after the enable edge is now its operating value.
