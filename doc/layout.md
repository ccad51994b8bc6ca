# Drawn core

The core `lna_core` is drawn by one Magic Tcl script, `layout/lna_core.tcl`, which places the kit's device generators and draws every wire itself. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/lna_core.gds`, and `make layout-png` renders that GDS to `doc/layout.png`. The coils stay outside the core as lumped models. The RF rows run on capacitance-only extraction, and the supply and current paths are checked apart with a resistance extraction at DC (configuration `wiring`, below).

![lna_core](layout.png)

## Floorplan

The devices sit in two rows around one routing channel. Transistors and resistors are in the bottom row, capacitors in the top row, and the signal runs left to right in the order of the block diagram. RL1 is drawn as two 8 um halves, one on each side of M1, with M1's replica MRCS to the right of the second half, RL2 sits right of M2 and MRCG left of it, and the follower Mb next to its sink Mi and Mi's replica MRSK. The fast-charge switches sit next to the resistor they bridge (MTGN and MTGP by Rb1, MSW by Rgb). The pmos master and its copies are one row of 8-finger units, interleaved unit by unit between two dummy units whose terminals are all on vdd. In the top row each decap sits beside its stage: Cdec1 between Cin and C01, Cdec2 between Cc and Cout, Cdec3 right of Cout.

Every signal net has one Metal3 trunk in the channel. A bottom-row terminal reaches its trunk on a Metal4 stub and a top-row terminal on a Metal2 stub. Inside a transistor the stripes of the generator are strapped on Metal3, drains along the top of the fingers and sources along the bottom. Fingers of 4 um and wider get straps over most of the finger, 1.3 um tall, so that every stripe carries three Via2 cuts.

The DC currents of the stages do not use the channel. Each half of RL1 is tied to the drains of the M1 cell beside it, RL2 to M2's drains and Mb's source to Mi's drain by bars between their straps (Mi is drawn with sb on its lower strap so that the bar can step across the gap). These straps and bars have Metal4 over the Metal3 with Via3 arrays, and Metal5 as well on d1 and sb, and in the gaps between devices the bars grow to 1.9 um. The channel trunks of d1, d2 and sb carry only the RF connection to the capacitors in the top row.

Mb sits in an isolated p-well: a deep n-well under the device, an n-well ring tied to vdd with an nsd guard ring, the device's own p+ ring as its body on sb, and a substrate tap beside it. The schematic holds the plain transistor with its bulk on sb and no isolbox, so the junction at sb is not extracted.

Capacitors with a side over 30 um (the generator's limit) are drawn as 2 x 2 squares that abut and share both plates, and LVS merges them back into one device.

## Supply grid

vdd and vss run as rails over the channel, each one TopMetal1 strip with a TopMetal2 strip on top of it and a TopVia2 array between them along the whole length: vss over the lower half of the channel (0.6 to 13.25 um) and vdd over the upper half (15.25 to 27.7 um), 12.5 um wide and 498 um long. Every supply terminal rises to its rail straight from its own strap: a Via3 and a Via4 array over the strap, a Metal5 column up to the rail and a TopVia1 array where the column meets it. Decaps join the vdd rail with their TopMetal1 plate tab and the vss rail with a Metal5 tab from their bottom plate. The script checks every pair of Metal5 columns for spacing before it writes the GDS, because a vdd column crosses the vss rail and could meet a vss tab coming down from a capacitor.

The coil pins s1, s2 and pk are TopMetal2 pads over their own devices (M1's source straps, M2's source strap and RL2's pk head), with the same stack under them, so no coil current runs along a trunk. g_in and rfout are TopMetal2 pads in gaps of the bottom row that rise to their trunks on Metal4.

M1's replica MRCS has its source on M1's source strap, joined by a Metal3 and Metal4 bar across RL1's second half, so it shares the strap, the s1 pad and Ls with M1. Both have one source stripe between two drains for every pair of fingers, so each source stripe carries the same current in both, and the contacts and stripe vias, which no wiring can make smaller, drop the same voltage in both. MRSK's source is tied to Mi's vss strap in the same way. MRCG returns to the vss rail next to M2 rather than to s2, because a diode on s2 would shunt the common-gate input.

## Ports

| port | layer | place |
|---|---|---|
| g_in, rfout | TopMetal2, 4 um pad | bottom edge, in a gap of the bottom row left of RL1 and next to the follower |
| s1, s2, pk | TopMetal2 pad | over M1's source straps, over M2's source strap and over RL2's pk head, down to the bottom edge |
| vdd, vss | TopMetal2 rail | labelled over the rails beside RL1's first half, M2, Mi and the pmos mirror bank |
| en, iref | Metal3 trunk end | right edge |

## Current paths

The currents are those of the wiring bench at ff_hot (`signoff sim signoff/wiring.toml wiring --corner ff_hot` on the rc-extracted core): M1 10.27 mA, M2 4.77 mA and the follower 5.18 mA. The ratings are from the SG13G2 Process Specification (Rev. 1.2, section 2.15): Contact 0.3 mA a cut (so 0.88 mA per um of an rppd head's single contact row), Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut, TopVia1 1.4 mA a cut, TopMetal1 15 mA/um and TopMetal2 16 mA/um. Resistances are by hand from the same document (Metal2 to Metal5 88 mOhm/sq, TopMetal1 18, TopMetal2 11, Via1 to Via4 9 Ohm a cut, TopVia1 2.2 Ohm, TopVia2 1.1 Ohm), and cut counts from the drawn areas at the kit's pitch. The load column is the current over the weakest element's rating.

| path | current at ff_hot | weakest element | its size | its rating | load | resistance |
|---|---|---|---|---|---|---|
| vdd and vss rails | about 23 mA in all | TopMetal1 under TopMetal2, TopVia2 along the length | 12.5 um x 505 um each | 190 mA each layer | 12 % | 0.27 Ohm end to end, about 30 mOhm between labels |
| RL1 heads on vdd, each half | 5.14 mA | contact row of an 8 um head | 22 contacts | 6.9 mA | 75 % | two Via1 rows (38 cuts), about 95 Via2 and 76 Via3 and Via4, a 6 um Metal5 column (0.35 Ohm), about 100 TopVia1 |
| d1, each half of M1 to its RL1 half | 5.14 mA | M1's drain strap, Metal3 and Metal4 1.3 um with Metal5 1.08 um | 10.5 um long, 8 squares a layer | 7.4 mA | 70 % | about 0.25 Ohm; 30 Via2 a cell (12 mA); the bars are 1.9 um of Metal3 and Metal4 (7.6 mA) |
| M1 source to the s1 pad | 10.27 mA | three Via2 a source stripe | 54 cuts | 21.6 mA | 48 % | Via3 and Via4 arrays over both straps, TopVia1 and about 60 TopVia2 under the pad, under 0.05 Ohm |
| M1's replica to M1's source strap | 0.55 mA | Metal3 and Metal4 bar across RL1b | 1.3 um x 10 um | 5.2 mA | 11 % | 0.34 Ohm, which sets part of M1's source offset |
| pk pad and RL2's heads | 4.77 mA | contact row of a 6 um head | 17 contacts | 5.3 mA | 90 % | stack under the pk pad as under s1 |
| d2, RL2 to M2's drains | 4.77 mA | M2's drain strap, Metal3 and Metal4 1.3 um | 8 um long | 5.2 mA | 92 % | 24 Via2 (9.6 mA); the bar is 1.9 um of Metal3 and Metal4 |
| s2, M2's source to the s2 pad | 4.77 mA | three Via2 a source stripe | 21 cuts | 8.4 mA | 57 % | stack under the s2 pad |
| Mb's drain from vdd | 5.18 mA | three Via2 a drain stripe | 108 cuts | 43 mA | 12 % | Via3 and Via4 over the drain straps on both sides of the sb stub, full-width Metal5 columns |
| sb, Mb's source to Mi's drain | 5.18 mA | Mb's and Mi's sb straps, Metal3 and Metal4 1.3 um with Metal5 1.08 um | 8 to 9 um long | 7.4 mA | 70 % | the stepped bar between them carries all three layers, 1.3 um each (7.6 mA) |
| Mi's source to vss | 5.18 mA | three Via2 a stripe | 27 cuts | 10.8 mA | 48 % | Via3 and Via4 over Mi's vss strap on both sides of the sb stub, Metal5 columns |
| mirror bank sources, replicas and logic | 0.55 mA or less each | Via3 and Via4 under a 1 um Metal5 column | 2 cuts or more | 0.8 mA | 70 % at most | |

The wiring configuration (`signoff run signoff/wiring.toml`) extracts the core with resistance and runs `python3 -m kitwell wiring` at every corner: the amplifier at its operating point, enabled, from a transient. It prints the largest drop from the vdd pin to a device terminal on vdd and the largest rise on vss, the drop along d1 from RL1 to M1's drains, M1's source path against the s1 pin, M1's source offset against its Kelvin replica (the drop M1 does not share with it, weighted by each terminal's current), and the currents of M1, M2 and the follower, which come from Kirchhoff's law at their terminals in the extracted network. Its rows are the project's own: each supply drop at most 12 mV, M1's source offset at most 1 mV and d1 at most 27 mV. Magic counts the cuts of a via or contact region from its area, which for a single row gives about half the real count, so RL1's head, with one contact row, reads about 1 Ohm and sets the vdd drop. That is why RL1 is 16 um wide in all rather than the 12.9 um its contact rating needs (note *Supply and current paths of the drawn core*).

## Changing the circuit

Sizes and devices are in tables at the top of the script: the bottom row (name, generator, unit count, parameters, nets), the mirror bank (unit count per copy), the top row (name, side, nets), the bars, the nets whose straps carry a stage current, and the coil pads. The channel trunks are a further table, in order from the bottom, with their widths. A device whose total width is split into several generator cells (M1 as two cells of 18 fingers against nine schematic instances of four, for example) matches, because LVS merges parallel devices of the same finger width and length. A new signal net needs a line in the trunk table, or the script stops with `net ... has no trunk`. A supply terminal needs nothing: any terminal on vdd or vss rises to its rail.

Plain devices with fingers of 2 um or more use 80 % via coverage on the stripes, because full-length stripe vias come within 0.105 um of the gate bars (M2.b). Single fingers under 1 um get no stripe vias from the generator, and the script takes their stripes up on Metal2 patches of its own. Via arrays are kept 0.06 um inside their metal, so that every side of every cut is an endcap. `layout/extblock.py` adds EXTBlock over every rppd body, which Magic leaves out of its GDS, and `layout/nwell_spacing.py` (`make nwell-check`) checks the spacing of n-wells on different nets, which the kit's deck does not see.

## Results

`signoff run signoff/lna_core.toml` gives DRC with no errors and LVS matched. The planted layout fault, M1's source strapped to vss, is refused by the script's own Metal5 spacing check before any GDS is written. The core is 505 x 119 um (59,985 um2, the area that run reports). Its own row, S21 on the extracted core, is in the README's results table.
