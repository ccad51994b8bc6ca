# Time constant of the model's bias state

The first model bench took the bias state's time constant from the slowest of three currents (M1's coil current, M2's coil current and the vdd current) to come within 1 dB, that is 10.9%, of its enabled value. The model's 1 dB wake-up then matched the wake bench at tt (16.7 ns against 16.9 ns), but at ff_hot it gave 5.9 ns against the bench's 14.7 ns. Each current was within 10.9% after 6 ns there, while the gain of the chain, which goes with the product of the stages' transconductances, was not within 1 dB until the fast-charge pulse had ended.

We now take the time from the product of the three currents, each over its enabled value, and the last time that product is outside 1 dB. The model's wake-up is 19.1, 22.4, 24.7, 17.1 and 16.5 ns at tt, ss_hot, ss_cold, ff_cold and ff_hot, against 16.9, 19.4, 21.1, 14.9 and 14.7 ns from the wake bench in `signoff run` (extracted), so it is 1.7 to 3.6 ns slow at every corner instead of 8.8 ns fast at one. Both sets of model figures come from `signoff sim signoff/kitwell.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0` on the extracted core, before and after the change. The model's single exponential does not show the pulse itself.
