# Drawn cores

Two cores are drawn, each by a Magic Tcl script that places the kit's devices and draws every wire itself, with no router. `layout/lna_core.tcl` draws the sg13_lv core `lna_core` and `layout/lna_core_hbt.tcl` the npn13G2 variant `lna_core_hbt`. Each script holds its own tables and sources `layout/common.tcl`, which places the rows, draws the supply grid and the channel, and checks the Metal5 columns. `make layout` runs both in batch with the kit's magicrc and writes `build/layout/lna_core.gds` and `build/layout/lna_core_hbt.gds`, and `make layout-png` renders them to `doc/layout.png` and `doc/layout_hbt.png`. The coils stay outside the cores as lumped models. The RF rows run on capacitance-only extraction, and the supply and current paths are checked apart with a resistance extraction at DC (configuration `wiring`, below).

![lna_core](layout.png)

## Floorplan

The devices sit in two rows around one routing channel. Transistors and resistors are in the bottom row, capacitors in the top row, and the signal runs left to right in the order of the block diagram. RL1 is drawn as two 8 um halves, one on each side of M1, with M1's replica MRCS to the right of the second half, RL2 sits right of M2 and MRCG left of it, and the follower Mb next to its sink Mi and Mi's replica MRSK. The fast-charge switches sit next to the resistor they bridge (MTGN and MTGP by Rb1, MSW by Rgb). The pmos master and its copies are one row of 8-finger units, interleaved unit by unit between two dummy units whose terminals are all on vdd. In the top row each decap sits beside its stage: Cdec1 between Cin and C01, Cdec2 between Cc and Cout, Cdec3 right of Cout.

Every signal net has one Metal3 trunk in the channel. A bottom-row terminal reaches its trunk on a Metal4 stub and a top-row terminal on a Metal2 stub. Inside a transistor the stripes of the generator are strapped on Metal3, drains along the top of the fingers and sources along the bottom. Fingers of 4 um and wider get straps over most of the finger, 1.3 um tall, so that every stripe carries three Via2 cuts.

The DC currents of the stages do not use the channel. Each half of RL1 is tied to the drains of the M1 cell beside it, RL2 to M2's drains and Mb's source to Mi's drain by bars between their straps (Mi is drawn with sb on its lower strap so that the bar can step across the gap). These straps and bars have Metal4 over the Metal3 with Via3 arrays, and Metal5 as well on d1 and sb, and in the gaps between devices the bars grow to 1.9 um. The channel trunks of d1, d2 and sb carry only the RF connection to the capacitors in the top row.

Mb sits in an isolated p-well: a deep n-well under the device, an n-well ring tied to vdd with an nsd guard ring, the device's own p+ ring as its body on sb, and a substrate tap beside it. The schematic holds the plain transistor with its bulk on sb and no isolbox, so the junction at sb is not extracted.

Capacitors with a side over 30 um (the generator's limit) are drawn as 2 x 2 squares that abut and share both plates, and LVS merges them back into one device.

## Supply grid

vdd and vss run as rails over the channel, the whole 505 um length of the core, each one TopMetal1 strip with a TopMetal2 strip on top of it and a TopVia2 array where the two overlap: vss over the lower half of the channel and vdd over the upper half. The TopMetal1 rails are 2.0 um apart (vss 0.6 to 13.25 um, vdd 15.25 to 27.7 um). The TopMetal2 rails are 5.0 um apart (vss 0.6 to 11.75 um, vdd 16.75 to 27.7 um), because beside a TopMetal2 line over 5 um wide, over a parallel run of more than 50 um, the SG13G2 Layout Rules (Rev. 0.4, section 5.25, rule TM2.bR) ask 5.0 um. Every supply terminal rises to its rail straight from its own strap: a Via3 and a Via4 array over the strap, a Metal5 column up to the rail and a TopVia1 array where the column meets it. Decaps join the vdd rail with their TopMetal1 plate tab and the vss rail with a Metal5 tab from their bottom plate. The script checks every pair of Metal5 columns for spacing before it writes the GDS, because a vdd column crosses the vss rail and could meet a vss tab coming down from a capacitor.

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
| vdd and vss rails | about 23 mA in all | TopMetal2 of the vdd rail, over TopMetal1 with TopVia2 along the length | 10.95 um x 505 um (TopMetal1 12.45 um) | 175 mA (TopMetal1 187 mA) | 13 % | 0.30 Ohm end to end (vss 0.29 Ohm), about 0.06 Ohm per 100 um between labels |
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

Sizes and devices are in tables at the top of each script: the bottom row (name, generator, unit count, parameters, nets), the mirror bank (unit count per copy), the top row (name, side, nets), the bars, the nets whose straps carry a stage current, and the coil pads. The channel trunks are a further table, in order from the bottom, with their widths. `layout/lna_core_hbt.tcl` keeps every size in one table, `sizes`, at its top, and its rows name a size by its key. A device whose total width is split into several generator cells (M1 as two cells of 18 fingers against nine schematic instances of four, for example) matches, because LVS merges parallel devices of the same finger width and length. A new signal net needs a line in the trunk table, or the script stops with `net ... has no trunk`. A supply terminal needs nothing: any terminal on vdd or vss rises to its rail.

Plain devices with fingers of 2 um or more use 80 % via coverage on the stripes, because full-length stripe vias come within 0.105 um of the gate bars (M2.b). Single fingers under 1 um get no stripe vias from the generator, and the script takes their stripes up on Metal2 patches of its own. Via arrays are kept 0.06 um inside their metal, so that every side of every cut is an endcap. A resistor longer than 19 um (the tallest device of the row) is drawn as segments side by side in one guard ring, joined head to head, which LVS merges back into one resistor. `layout/extblock.py` adds EXTBlock over every rppd body, which Magic leaves out of its GDS. `layout/nwell_spacing.py` (`make nwell-check`) checks the spacing of n-wells on different nets in both cores, which the kit's deck does not see, and `layout/tm2_spacing.py` (`make tm2-check`) checks the space beside TopMetal2 lines over 5 um wide (TM2.bR), which the kit's deck measures only between a wide line and a narrower one.

## Results

`signoff run signoff/lna_core.toml` gives DRC with no errors and LVS matched. The planted layout fault, M1's source strapped to vss, is refused by the script's own Metal5 spacing check before any GDS is written. `make tm2-check` finds 7 TopMetal2 lines, 5 of them over 5 um wide, with none within 5.0 um of a wide line over a run of more than 50 um; the planted fault tm2_rails_close, the TopMetal2 rails drawn 2.0 um apart, makes it fail (`signoff run signoff/lna_core.toml --only faults`). The core is 505 x 119 um (59,985 um2, the area that run reports). Its own row, S21 on the extracted core, is in the README's results table.

## The npn13G2 core

`lna_core_hbt` replaces M1 and its replica by npn13G2 devices and keeps the rest of `lna_core`. The CG stage, the follower and the bias block come from the same rows as there, and the supply grid, the channel, the pads and the current rules are those described above. Magic's npn generators give GDS that the kit's deck refuses, so the script reads the kit's own `npn13G2` cell from `sg13g2_pr.gds` after `gds readonly true` and places it unchanged, in the kit's orientation (the sign-off's extraction loses an npn13G2 that is turned left).

Its ports are those of lna_core with b_in in place of g_in and e1 in place of s1. e1 is a TopMetal2 pad over the array, down to the bottom edge, like s1 over M1.

![lna_core_hbt](layout_hbt.png)

### Floorplan

Q1's 30 single-emitter units, the two units of its replica QR and two dummies form one row of 34 cells at a pitch of 5.8 um, so that neighbours share their substrate ring. A dummy closes each end. The replica units sit at positions 8 and 25, counted from 0, which is symmetric about the middle and at the RMS distance of Q1's units from it, so a linear and a quadratic gradient along the row both cancel. RL1's two 8 um halves stand at the two ends of the array, and Rcc, Rbr, the base switches, Rb1 and MRBP follow RL1b. Each coupling capacitor of the top row sits over its stage: Cin over the array, Cc1 over RL1b, C01 over M2 and Cc right of it, so that out1, s2, d2 and gb stay as short as on lna_core.

Every unit has three bands, from the top: collector, emitter and base. The collector bar is taken up on Metal1 to a Metal2 patch and the base bar down to one below the device, each through eight Via1 cuts, and the emitter pad of the kit's cell is widened on Metal2. Q1's units join three straps along the row.

| strap | layers | height | units on it |
|---|---|---|---|
| collector (c1) | Metal3 and Metal4 | 1.7 um, 2.45 um at the two ends | Q1 |
| emitter (e1) | Metal3, Metal4 and Metal5, under the e1 pad | 1.55 um | Q1 and QR |
| base (b1) | Metal3 | 1.4 um | Q1 |

The collector strap keeps 0.83 um from the emitter strap rather than the 0.21 um minimum, which cuts the wiring capacitance from c1 to e1 from 123 to 42 fF. At the two ends, where no tap is, the collector strap rises almost to the top of the array, so the bars to RL1's heads are 1.86 um tall. Terminals that are not on a strap rise on Metal2 to taps above the collector strap and on Metal4 stubs to their trunks: QR's collectors (bias_cs) from the middle of the unit, QR's bases (br) and seven risers of Q1's base strap in the gaps between units. The collector's own stub leaves the strap in the middle of the array. A dummy's collector, base and emitter are one Metal2 plate that rises to the vss rail like any supply terminal. LVS drops a device whose terminals are all on one net, so the dummies need no line in the schematic.

The e1 pad is TopMetal2 over the array and down to the core edge, with TopMetal1 and a Metal5 plate under it, TopVia1 and TopVia2 arrays over its whole area, and Via3 and Via4 arrays over the emitter strap. QR's emitters are on the same strap as Q1's, so QR shares the pad, the e1 pin and Le with Q1 (its Kelvin connection), and its units are drawn exactly as Q1's.

The table `sizes` gives Q1's unit counts (30 and a replica pair), and the script places the replica pair and the dummies itself. Rbr (47.3 um) and Rcc (20 um) are longer than the tallest device of the row, so each is drawn as segments side by side in one guard ring (three of 15.77 um and two of 10 um), joined head to head on Metal1 and Metal2.

### What the resistance extraction sees

signoff's extraction gives the npn13G2's own wires no resistance. It puts each npn13G2 terminal on its net's bare node, which is the e1 pin itself for the emitters of Q1 and QR, and one point of c1 for Q1's collectors. That point is where the net is labelled, so the collector strap carries a label `c1` where the collector's stub leaves it. Without the label Magic picked Rcc's head, and the array's current ran through the channel trunk in the extracted network (374 mV of drop at tt). For this core the wiring bench therefore prints no `m1_source_mv` or `s1_path_mv`, since they would read zero by construction, so the row m1_source_hbt stays open in signoff/pending with a `tool:` reason and the hand table below stands in. The bench's `d1_drop_mv` is the drop from RL1's heads to the middle of the collector strap with the whole current lumped there, which overstates what the current collected along the strap sees. The supply drops and the currents are seen as on lna_core, and the bench prints both facts as notes. The emitter and collector paths inside the array are tabulated by hand below.

In the wiring bench the core's operating point does not converge at ss_cold, because the npn13G2 self-heating model returns NaN on ngspice's first steps at -40 C, so the bench runs this core from zero with its supplies ramped over 5 ns (`benches/wiring/dc_ramp.sp`) and reads it at 60 ns, where the figures at ss_cold agree with a read at 80 ns within 0.01 %.

### Current paths

The currents are those of the wiring bench at ff_hot: Q1 8.07 mA, about 0.27 mA a unit. Ratings and resistances are taken from the same sources as for lna_core, and the cut counts are those of the GDS.

| path | current at ff_hot | weakest element | its size | its rating | load | resistance |
|---|---|---|---|---|---|---|
| RL1 heads on vdd, each half | 4.04 mA | contact row of an 8 um head | 22 contacts | 6.9 mA | 59 % | as on lna_core |
| c1, RL1's head to the collector strap, each half | 4.04 mA | bar of Metal3 and Metal4 | 1.86 um tall | 7.4 mA | 55 % | 0.05 Ohm |
| c1 along the collector strap, each half | 4.04 mA at its end | Metal3 and Metal4 | 1.7 um | 6.8 mA | 59 % | 2.6 Ohm over 58 squares, so 5.2 mV from the bar to the middle unit |
| collector of one unit | 0.27 mA | Via1 in the Metal1 extension | 8 cuts | 3.2 mA | 8 % | 1.1 Ohm, and 0.6 Ohm for 14 Via2 cuts |
| emitter of one unit, Q1's or QR's | 0.27 mA | Via1 inside the kit's cell | 8 cuts | 3.2 mA | 8 % | 2.2 Ohm to the pad: Via1 1.13, Via2 (27 cuts) 0.33, Via3 and Via4 (30 to 39 cuts each) 0.55, TopVia1 (12 to 16 cuts) 0.15 |
| e1 pad to the pin, shared by Q1 and QR | 8.6 mA | TopVia1 under the pad | 3,723 cuts | 5.2 A | under 1 % | under 3 mOhm with 752 TopVia2 cuts and 185 um of TopMetal1 and TopMetal2 |
| QR's collector, each unit | 0.27 mA | one Via2 and one Via3 cut at its tap | 1 cut | 0.4 mA | 69 % | 18 Ohm |
| Q1's base | under 0.03 mA | base strap and risers | 1.4 um Metal3 | 2.8 mA | 1 % | |

The emitter budget is 0.05 Ohm of path that the replica does not share. Every unit of Q1 and QR has the same stack from its emitter to the pad, and each carries the same current within the mirror's ratio, so the stack degenerates every unit alike and does not move Q1 against QR. What Q1 does not share with QR is the pad between Q1's units and QR's. With the pin along the pad's whole edge the current runs straight down and that part is under 1 mOhm. If Le is joined at the middle of the edge instead, half of the current crosses 92 um of pad (35 mOhm of TopMetal1 and TopMetal2 in parallel), and Q1's units, weighted by their current, sit within 0.012 mV of QR's, which is 1.3 mOhm at 9 mA. Both are far inside the budget.

### Results

`signoff run signoff/lna_core_hbt.toml` gives DRC with no errors and LVS matched (104 devices and 9 ports). The core is 677 x 120 um (81,196 um2, the area that run reports), 35 % more than lna_core, since the array alone is 198 um long. `make nwell-check` finds its 37 wells on two nets, with 34.8 um between the nearest wells of different nets. Its TopMetal2 rails are 5.0 um apart as on lna_core (vss 0.6 to 12.3 um, vdd 17.3 to 28.8 um, over TopMetal1 rails 2.0 um apart), and `make tm2-check` finds 7 TopMetal2 lines, 5 of them over 5 um wide, with none within 5.0 um of a wide line over a run of more than 50 um.

The core's own row is S21 on the extracted core (capacitance only), which is the circuit's to meet.

| corner | S21 extracted (dB) | S21 on the schematic (dB) |
|---|---|---|
| tt | 12.62 | 13.91 |
| ss_hot | 9.42 | 11.33 |
| ss_cold | 12.23 | 14.65 |
| ff_cold | 14.26 | 15.58 |
| ff_hot | 11.39 | 12.74 |

The extracted figures come from `signoff run signoff/kitwell_hbt.toml`, whose sp bench is the one this configuration repeats, and the schematic ones from `signoff sim signoff/kitwell_hbt.toml sp --schematic` at the five corners. On the extracted core the minimum falls at 10.6 GHz at ss_hot and ss_cold and at 3.1 GHz at the other corners. The first drawing, with Cc1 at 0.54 pF, Cin at 3 pF and the probe's coils, gave only 7.12 dB at ss_hot. Taking the extracted wire capacitance of the nets shared with lna_core (d2, gb, sb, s2, bias_cg, rfout and pk) out of that netlist raised S21 by 4.8 dB, that of the variant's own nets (c1, b1, e1, out1 and b_in) by 2.0 dB, and all of it to 12.9 dB, the schematic's figure then. The shared nets have the same capacitance as on lna_core (d2 48 fF, gb 47 fF), whose row misses at ss_hot in the same way. The larger Cc1 and Cin and the coils as built are in the note *Gain of the extracted npn13G2 core*.

The wiring rows that the extraction can judge hold at every corner (`signoff run signoff/wiring.toml`).

| row | limit | lna_core_hbt, worst | where |
|---|---|---|---|
| vdd_drop_hbt (mV) | at most 12 | 8.63 | ff_hot |
| vss_rise_hbt (mV) | at most 12 | 7.05 | ff_hot |
| m1_source_hbt (mV) | at most 1 | not measured, open in signoff/pending with a `tool:` reason; the hand table below stands in | |
| d1_drop_hbt (mV) | at most 27 | 14.7 | ff_hot |
