# Drawn core

The core `lna_core` is drawn by one Magic Tcl script, `layout/lna_core.tcl`, which places the kit's device generators and draws every wire itself. `make layout` runs it in batch with the kit's magicrc and writes `build/layout/lna_core.gds`, and `make layout-png` renders that GDS to `doc/layout.png`. The coils stay outside the core as lumped models, and extraction is capacitance only.

![lna_core](layout.png)

## Floorplan

The devices sit in two rows around one routing channel. Transistors and resistors are in the bottom row, capacitors in the top row, and the signal runs left to right in the order of the block diagram: Cin over M1, C01 and Cg2 over M2, Cc and Cout towards the follower, and the bias block with the decaps at the right. Each replica sits next to its main device with the same finger width and orientation (MRCS and the boost diode MNB beside M1, MRCG beside M2, MRSK beside Mi), and the fast-charge switches sit next to the resistor they bridge (MTGN and MTGP by Rb1, MSW by Rgb). The pmos master and its copies are one row of 8-finger units, interleaved unit by unit (MPM, MPCS, MPCG, MPSK, MPB, then the shorter units that make up the odd finger counts, and MPT) between two dummy units whose terminals are all on vdd, so LVS drops them.

Every net has one Metal3 trunk in the channel. A bottom-row terminal reaches its trunk on a Metal4 stub and a top-row terminal on a Metal2 stub, so a stub only ever meets its own trunk. Inside a transistor the stripes of the generator are strapped on Metal3, drains along the top of the fingers and sources along the bottom, and the gate is taken off the top gate bar. The RF transistors (M1, M2, Mb) get one 1 um stub per terminal and cell. An earlier version tapped every finger, which interleaved drain and source stubs on Metal4 and put about 250 fF between d1 and s1.

Mb sits in an isolated p-well: a deep n-well under the device, an n-well ring tied to vdd with an nsd guard ring, the device's own p+ ring as its body on sb, and a substrate tap beside it. The schematic holds the plain transistor with its bulk on sb and no isolbox, so the junction at sb is not extracted.

Capacitors with a side over 30 um (the generator's limit) are drawn as 2 x 2 squares that abut and share both plates, and LVS merges them back into one device. The MIM's first schematic pin is its top plate (TopMetal1), the second its bottom plate (Metal5).

## Ports

| port | layer | place |
|---|---|---|
| g_in, s1, s2, pk | TopMetal2, 4 um pad | bottom edge, in a gap of the bottom row next to M1 (g_in, s1) and M2 (s2, pk) |
| rfout | TopMetal2, 4 um pad | bottom edge, next to the follower |
| en, iref, vdd, vss | Metal3 trunk end | right edge |

## Changing the circuit

Sizes and devices are in three tables at the top of the script: the bottom row (name, generator, unit count, parameters, nets), the mirror bank (unit count per copy) and the top row (name, side, nets). The channel trunks are a fourth table, in order from the bottom, with their widths. A device whose total width is split into several generator cells (M1 as two cells of 18 fingers against nine schematic instances of four, for example) matches, because LVS merges parallel devices of the same finger width and length. A copy whose finger count is not a multiple of the bank's unit gets a second bank entry with a shorter unit. A new net needs a line in the trunk table, or the script stops with `net ... has no trunk`.

Three generator settings are there to pass DRC. Plain devices with fingers of 2 um or more use 80 % via coverage on the stripes, because full-length stripe vias come within 0.105 um of the gate bars (M2.b). Single fingers under 1 um get no stripe vias from the generator at all, and the script takes their stripes up on Metal2 patches of its own. Single-finger devices get a Metal2 patch on the bottom gate pad, which is under the Metal2 minimum area on its own. Narrow devices with two fingers (MTGN) are drawn as two single-finger cells. `layout/extblock.py` then adds EXTBlock over every rppd body, which Magic leaves out of its GDS.

## Results

`signoff run signoff/lna_core.toml -j 2` on this tree gives DRC with no errors, LVS matched, the planted layout fault caught by LVS, and an area of 65,160 um2 (510 x 128 um). Its one row, S21 on the extracted core from `benches/sp.sp`, reads 9.82 dB at tt and 6.88 dB at ss_hot, the worst of the five corners (note *Gain of the extracted core*, which also holds the attempts on the drawing and on the sizes against its capacitance).
