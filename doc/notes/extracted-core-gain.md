# Gain of the extracted core

On the extracted core, S21 at tt falls from 9.06 dB (schematic) to 3.97 dB, both at 10.6 GHz. The transistor models are not the cause. With every capacitor of the extraction taken out, the same netlist gives 11.03 dB. We take that rise to come from the RF model finger by finger (pre_layout=0) against the schematic's instances of four fingers, but did not look into it further. The loss comes from the extracted capacitance, up to 150 fF on a node of the signal path (g1), where the schematic had carried 5 to 20 fF of estimated wire load.

## What was run

The figures come from `signoff sim CONFIG sp --corner tt --samples 0 -j 1`, where CONFIG was a copy of `signoff/kitwell.toml` under build/ with the layout key and `parasitics = "c"` on lna_core, and the deck a copy of `benches/sp.sp` without its operating-point prints (v_follower and the eight saturation margins), which do not run on an extracted netlist. The schematic figure is the same bench with `--schematic`. For the share of each node, the extracted run deck was run by hand with the capacitors on one group of nets removed.

| extracted netlist | S21 min (dB) | S11 max (dB) |
|---|---|---|
| as extracted | 3.97 | -3.30 |
| without any capacitance from the extraction | 11.03 | -3.03 |
| without the capacitance on d1 | 5.03 | -2.92 |
| without the capacitance on g1 | 5.95 | -3.06 |
| without the capacitance on s1 | 4.41 | -3.26 |
| without the capacitance on g_in | 4.19 | -3.29 |
| without the capacitance on d2, s2 and pk | 6.57 | -3.34 |
| without the capacitance on sb, gb and rfout | 7.86 | -3.31 |

## Cause

Most of the capacitance is in the devices as the kit draws them and in the capacitor plates, not in the channel. We extracted the core once more with every device and its own straps but without the channel, trunks and stubs (Magic on a copy of the script under build/), and summed the capacitance on each terminal:
- each 56-finger cell of M1 has 39.5 fF on its gate, 44.9 fF on its drain and 43.8 fF on its source, so M1 alone puts 79 fF on g1 and 90 fF on d1, against 139 fF and 111 fF on the whole extracted core;
- M2 has 16.0 fF on its gate and 16.4 fF on its drain, Mb 21.1 fF on its gate and 22.0 fF on its source;
- a MIM bottom plate has 9.5 fF per 1000 um2 to the substrate (one 29.5 um square extracted alone), which comes to about 33 fF on g1 from Cin, 19 fF on rfout from Cout and 12 fF on gb from Cc, the nets on the second (bottom) pin in the schematic.

Our first drawing made it worse by tapping every finger of the RF transistors. The drain and source stubs then ran side by side on Metal4 up to their trunks, and d1 to s1 came to 256 fF, d2 to s2 70 fF and vdd to sb 169 fF. S21 was -1.53 dB. We changed the RF transistors to one 1 um stub per terminal and cell, which gave 3.69 dB, then ordered the trunks so that a quiet line sits between RF nets (3.73 dB) and drew M1 as two cells of 56 fingers instead of four of 28, which shortens the gate rings (3.97 dB).

At the five corners, with the same copies:

| corner | S21 min (dB) | S11 max (dB) | k min | abs(delta) max |
|---|---|---|---|---|
| tt | 3.97 | -3.30 | 55.4 | 0.75 |
| ss_hot | 0.99 | -2.71 | 67.5 | 0.69 |
| ss_cold | 2.96 | -3.21 | 63.6 | 0.72 |
| ff_cold | 5.79 | -3.89 | 49.8 | 0.79 |
| ff_hot | 4.02 | -3.37 | 53.5 | 0.78 |

The other benches were run the same way at tt on the extracted core. The noise deck without its per-device shares gives a noise figure of 6.84 dB at 10.6 GHz (the specification's limit is 6 dB), and `benches/wake.sp`, which needs no change, gives a wake-up of 28.6 ns. The supply bench did not finish within signoff's 30 minutes on the extracted core, against about 6.5 minutes on the schematic, so that bench's run time needs a look before `signoff/kitwell.toml` can simulate the drawn core.

## Open

The row s21 on the extracted core is missed by about 5 dB. What is left is for the circuit, where two changes could be tried: swapping the plates of Cin (its bottom plate on g_in, ahead of Lg's match) and of Cc and Cout, and sizing the signal path against the extracted capacitance. Neither was tried here.
