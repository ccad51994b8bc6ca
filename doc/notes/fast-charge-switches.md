# Fast charge of M1's and Mb's gates

Without help, M1's gate (g1) charges through Rb1 and Mb's gate (gb) through Rgb, and each takes 50 to 60 ns to settle at ss_cold. For the first nanoseconds after `en` rises, the bias block now raises a pulse (`charge` high, `charge_n` and `charge_sf_n` low) that does three things:

- MPB, a pmos copy of the master at half the width of MPCS, sends 0.275 mA through the switch MPBS straight into g1. This is on top of the 0.5 mA that MPCS sends into bias_cs.
- MNB, one 4 um finger like each of the two of the replica MRCS, is switched onto g1 through its source switch MNBS. During the pulse g1 is a second replica at the same current density, so it settles at the replica voltage and cannot overshoot, however long the pulse lasts.
- MSW, a pmos across Rgb, holds gb at bias_sf (vdd) while M2 turns on, so the drop of d2 that Cc couples onto gb is absorbed.

A small transmission gate (MTGN, with MTGP in its own n-well and its body on bias_cs) sits across Rb1 as well. It only evens out g1 and bias_cs near the end of the pulse, because the charge for g1 comes from MPB.

The pulse is timed by CT (cap_cmim, 0.43 pF), charged by MPT, a 1/16 copy of the master (25 uA). The timer starts only when the master's gate falls, and the copies that charge the gates and the timer scale together, so the pulse follows the master's delay and the charge time over corners. A chain of five inverters squares up the timer ramp. `charge` falls one stage after `charge_n` rises, so the boost (MPBS) stops before its diode opens (MNBS). MTD empties the timer from `en_n` when `en` falls.

## Pulse width

The charge that the gate network of M1 needs at ss_cold is about 7.5 pF (Cin 5.2 pF, 2 pF at the replica, Cgs1) times 0.72 V, or 5.4 pC. The pmos copies run about 6 % low there, so MPCS and MPB together deliver about 0.74 mA and the charge takes 7.3 ns. In a scratch copy of the wake bench the master's gate settles within 1 % about 4.5 ns after the edge at ss_cold, so the charge is done about 11.8 ns after the edge, and the pulse ends at 1.31 times that. At ff_hot the pulse is relatively longer (about 1.8 times the charge time), because the first inverter trips near half of vdd while g1 settles lower, at about 0.57 V. It still ends 12.2 ns after the edge.

| corner | pulse (ns) | t_wake_ns |
| --- | --- | --- |
| tt | 13.3 | 13.6 |
| ss_hot | 14.7 | 14.7 |
| ss_cold | 15.5 | 15.7 |
| ff_cold | 12.4 | 12.7 |
| ff_hot | 12.2 | 12.4 |
| tt_lowv_hot | 12.8 | 12.6 |
| ss_hot_bcs | 12.6 | 12.6 |
| ss_cold_bcs | 13.3 | 13.6 |
| ff_lowv_hot | 11.1 | 11.4 |
| ss_highv_cold | 15.6 | 15.9 |
| ff_cold_wcs | 14.7 | 14.9 |
| ff_hot_wcs | 14.5 | 14.7 |

The pulse is printed by the wake bench as `wake_pulse_ns`, from the 50 % point of `en` to the 50 % point of the fall of `charge`. The five locked corners come from `signoff sim signoff/kitwell.toml wake --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`, and the crossings from the same bench in a scratch configuration under build/ that holds the crossing corners (`--corner tt_lowv_hot,ss_hot_bcs,ss_cold_bcs` and `--corner ff_lowv_hot,ss_highv_cold,ff_cold_wcs,ff_hot_wcs`). Every figure is from the schematic. The output is within 1 dB of the reference at most 0.4 ns after the pulse ends at every corner and crossing, and the pulse sets the wake-up because it loads both gates while it lasts.

## Switch resistance at ss_cold

Each switch was swept with both ends at the voltage in the first column and 10 mV across it, its gate on (vdd or vss) and its body as in the schematic. This is a DC sweep of the devices alone at the sizes of the schematic, with the kit's ss models at 1.08 V and -40 C, in a scratch deck under build/ (`ngspice -b switches.sp`). It was not run on the whole schematic.

| V | MTGN 1u | MTGP 2u | gate pair | MPBS 8u | MSW 2u |
| --- | --- | --- | --- | --- | --- |
| 0.0 | 914 | off | 914 | off | off |
| 0.1 | 1.3 k | off | 1.3 k | off | off |
| 0.2 | 1.9 k | off | 1.9 k | off | off |
| 0.3 | 3.6 k | 90 M | 3.6 k | off | off |
| 0.4 | 9.7 k | 2.8 M | 9.7 k | 22 M | 88 M |
| 0.5 | 72 k | 104 k | 43 k | 354 k | 1.6 M |
| 0.6 | 3.4 M | 12.6 k | 12.6 k | 9.9 k | 44 k |
| 0.7 | off | 4.6 k | 4.6 k | 1.8 k | 7.4 k |
| 0.85 | off | 2.1 k | 2.1 k | 626 | 2.5 k |
| 1.05 | off | 1.3 k | 1.3 k | 336 | 1.3 k |

Resistances are in ohms, and "off" means above 100 MOhm. The gate pair across Rb1 is weakest near 0.5 V, where the nmos has stopped and the pmos has barely started. That is why g1 is not charged through it. MPBS and MSW never work with both ends low. MPBS has its source on the boost node, which sits near 0.9 V while it carries the boost current, and MSW has its source on bias_sf at vdd, so each works near the right-hand end of the table.

## What did not work

Our first version had only a larger gate pair (4u and 8u) across Rb1 and no boost. g1 lagged bias_cs by about 0.2 V through it and the wake-up was 22.4 ns at ss_cold. In the next version the boost and its diode were switched by the two outputs of a two-stage chain, and g1 jumped 50 mV at the end of the pulse because MNBS opened while MPBS was still passing 0.5 mA. Reversing the order with a slow chain pulled g1 18 mV low instead. Both recovered through Rb1 with its 7 ns time constant. The five-stage chain keeps the gap between the two edges short. The sizes that were then built cost gain and noise figure, and are described in the note on the loading of the signal path. These versions ran in a scratch copy of the wake bench at ss_cold with the cell netlists edited by hand, and that deck is not kept.
