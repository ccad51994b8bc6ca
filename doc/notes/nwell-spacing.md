# n-well spacing between MTGP and MPBS

MTGP, the pmos of the transmission gate across Rb1, sits in its own n-well with its body on bias_cs, and MPBS, the boost switch next to it, has its well on vdd. The layout script placed them one device gap apart, so their wells were 1.03 um apart in the GDS, against 1.80 um for n-wells on different nets (SG13G2 Layout Rules, Rev. 0.4, NW.b1). The kit's KLayout deck passed it.

The deck runs NW.b1 on n-well nets from its connectivity, and that connectivity never cuts Activ by GatPoly. Every transistor therefore joins its source to its drain, which in this core merges bias_cs (through MTGP and MPBS) with vdd, vss and iref, so all 40 n-well shapes of the core read as one net and no pair is ever on different nets. A copy of the deck with Activ cut by GatPoly found two nets and flagged the pair.

## Fix

A 1 um gap in the bottom row between MTGP and MPBS puts the wells 2.03 um apart. An own check, `layout/nwell_spacing.py` (`make nwell-check`, run by `make check` in CI), traces each n-well through its n+ tap and the metal stack to its net and fails on any two wells of different nets closer than 1.8 um. It reports 37 wells on 2 nets and a smallest different-net spacing of 2.030 um on the drawn core. The row nwell-deck in `signoff/pending` says what the deck misses, and stays until the kit's deck checks it.
