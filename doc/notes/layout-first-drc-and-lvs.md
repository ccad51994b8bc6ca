# First DRC and LVS runs of the drawn core

The first builds of `layout/lna_core.tcl` failed LVS on the resistors and on Cin, and DRC on seven rules. Every failure below came from `signoff run` on a scratch configuration under build/ with `--only drc,lvs`, on the GDS of `make layout`. Each was fixed in the script, and `signoff run signoff/lna_core.toml` now gives zero DRC errors and an LVS match.

| check | what was found | cause | fix |
|---|---|---|---|
| LVS | no rppd in the layout | Magic writes rppd without EXTBlock (111/0) | `layout/extblock.py` copies each rppd body to 111/0 after Magic |
| LVS | Cin 3364 um2 against 3481 um2 | the side of a split capacitor was divided as an integer in Tcl (59 / 2 = 29) | divide in floating point |
| M2.d | ten Metal2 areas under 0.144 um2 | the bottom gate pad of a single-finger plain device | a Metal2 patch of 0.51 x 0.29 um over that pad |
| M2.b | 258 Metal2 spaces of 0.105 to 0.15 um | full-length stripe vias on 4 and 5 um pmos fingers and on 2 um nmos fingers at L = 0.5 um reach within 0.105 um of the gate bars | 80 % via coverage on plain devices with fingers of 2 um or more |
| V2.c1, V3.c1, M3.c1, M4.c1 | about 290 via endcaps under 0.05 um | via boxes of exactly 0.2 um, flush with the metal on both sides, and via arrays on 1.5 um trunks | every via box is at least 0.3 um in one direction, with both metals over it, and trunk vias are set 0.05 um in from the edges of wide trunks |
| TM1.b | two TopMetal1 notches of 0.005 um | the side of a split capacitor (18.225 um) is off the generator's 0.01 um grid | round the unit side down to 0.01 um, which changes the area by under 0.1 % |

We first turned off the bottom gate contact (`botc 0`) to remove the small pads, which moved the guard ring and the implant edges and broke pSD.i and pSD.j at 158 places, so the contact was put back with the patch.
