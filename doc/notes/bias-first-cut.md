# Bias block, first cut

The bias block copies the 100 µA bench reference 4:1 into a pmos master, and pmos copies of the master feed the replicas of M1, M2 and Mi. Both the iref diode and the feeder are stacked pairs of sg13_lv_nmos with their gates on iref, and the reason is given below.

## Feeder current at the slow corners

The figures in this note come from transient runs of the bias cell alone on its schematic, with the amplifier's gate loads as capacitors and Mi as its load. That testbench was scratch work and is not kept in the tree.


Our first feeder was a single 4:1 copy (16u/1u) of a single diode (4u/1u), with the series switch in its drain. At 1.08 V the pmos master leaves only about 0.43 V for the switch and the feeder, so the feeder drain sat about 0.3 V below the diode's Vds. The drain conductance of sg13_lv_nmos stays high at L = 0.5u to 2u, and the master came out 8 % low at ss_cold even with a wide switch. Lengthening the devices did not help.

We fixed it by stacking. The lower device of each pair (4u/0.5u in the diode, 16u/0.5u in the feeder) sits under an upper device four times wider. The lower devices then run at the same small Vds on both sides, and the upper devices take up the difference.

| feeder | master at tt | master at ss_cold |
| --- | --- | --- |
| single device, 8u switch | 0.379 mA | 0.353 mA |
| single device, 24u switch | 0.388 mA | 0.368 mA |
| stacked pair, 24u switch | 0.394 mA | 0.385 mA |

## Remaining error

The pmos copies still run 6 to 7 % low at ss_cold, where their Vsd is only 0.29 V against the master's 0.66 V. Longer or wider pmos gained 1 to 2 % for two to four times the gate area on pgate, so we kept 20u/0.5u per 0.1 mA.

The mirror has since moved to 40u/0.3u per 0.1 mA and the feeder switch to 96 um, for headroom at 1.08 V. The copies now run 10 to 12 % low at ss_cold, and the note on headroom at low supply gives the figures.
