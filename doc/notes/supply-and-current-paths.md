# Supply and current paths of the drawn core

The release 0.3 core passed DRC, LVS and every capacitance-only row, and would not have amplified at silicon. vdd and vss entered at one edge and ran about 440 um along 2 um Metal3 trunks, with a single Via3 cut at most taps. Magic's rc extraction gave 33.8 Ohm from the vdd pin to RL1 and 30.4 Ohm from the vss pin to Mi, and M1's source path and drain path were 6.5 and 22.8 Ohm. With only that resistance kept, d1 fell from 0.525 to 0.119 V at tt and M1 went into triode. The trunks and vias also carried 4 to 20 times the kit's rated current. Capacitance-only extraction cannot see any of this, so nothing failed.

## Fix

The core was redrawn around supply rails on TopMetal1 and TopMetal2 over the routing channel, with every supply terminal rising to its rail on via arrays over its own strap, and the stage currents kept off the channel on short Metal3 bars between each load and its transistor (doc/layout.md). A DC run on the rc-extracted core now checks the result at every corner (configuration `wiring`, bench `python3 -m kitwell wiring`), with rows on the supply drops, M1's source offset against its replica and the drop along d1.

## Two findings on the way

RL1's head set the vdd drop. The first redraw read 11.3 mV from the vdd pin to RL1 at tt, of which 11 mV was between RL1's terminal and the metal above it. Magic counts the cuts of a via or contact region from its area over the pitch squared, which for a single row gives about half the real count, so RL1's one contact row read about 1.3 Ohm. The contact row cannot be made longer without making RL1 wider, so RL1 went from 13 to 16 um (and its length from 3.4 to 4.25 um, for the same 73 Ohm). The drop is now 10.2 mV at ff_hot, the worst corner, in the same run. The kit's rppd model may already hold part of that contact resistance, in which case the check is pessimistic by that much.

The stage currents ran along the device straps. With RL1 on one side of M1, the 1.3 um Metal3 strap over M1's drains and the bar to RL1 carried all of M1's 10.3 mA at ff_hot, 3.9 times the rating of the strap, and the d2 and sb paths carried about twice theirs. No check in the flow sees current density, so this was found by tabulating every path by hand against the process specification. RL1 is now drawn as two 8 um halves, one on each side of M1, so each cell's strap carries half of M1's current, and the heavy straps and bars have Metal4 over them (Metal5 as well on d1 and sb) with Via3 arrays. RL2 went to 6 um for its contact row. Those changes cost about 0.2 dB of S21 (note *Gain of the extracted core*).

M1's replica first returned to the vss rail. Its source is now Kelvin-connected to M1's source strap, so the strap, the s1 pad and Ls do not shift the copy, and the wiring bench judges the offset between M1's source terminals and the replica's, which is at most 0.73 mV (ss_hot) against the 1 mV row (`signoff run signoff/wiring.toml`, rc-extracted core). Counted from the pin to M1's terminals instead, the same run gives 4.26 to 5.71 mV, because the contacts and stripe vias of 144 um of transistor alone are about 0.1 Ohm, and the replica has the same per stripe.
