# Gain of the extracted core

On the extracted core, S21 at tt falls from 9.06 dB (schematic) to 3.97 dB, both at 10.6 GHz. The transistors are not the cause. With every capacitor of the extraction taken out, the same netlist gives 11.02 dB, which we take to come from the RF model finger by finger (pre_layout=0) against the schematic's instances of four fingers; that difference was not looked into further. The loss comes from 40 to 150 fF on each node of the signal path, where the schematic had carried 5 to 20 fF of estimated wire load.

## What was run

The figures come from `signoff sim CONFIG sp --corner tt --samples 0 -j 1`, where CONFIG was a copy of `signoff/kitwell.toml` under build/ with the layout key and `parasitics = "c"` on lna_core, and the deck a copy of `benches/sp.sp` without its operating-point prints (v_follower and the eight saturation margins), which do not run on an extracted netlist. The schematic figure is the same bench with `--schematic`. For the share of each node, the extracted run deck was run by hand with the capacitors on one group of nets removed.

| extracted netlist | S21 min (dB) | S11 max (dB) |
|---|---|---|
| as extracted | 3.97 | -3.30 |
| without any wiring capacitance | 11.02 | -3.03 |
| without the capacitance on d1 | +1.1 | |
| without the capacitance on g1 | +2.1 | |
| without the capacitance on s1 | +0.5 | |
| without the capacitance on d2, s2 and pk | +2.7 | |
| without the capacitance on sb, gb and rfout | +3.9 | |

The node shares were taken on the first drawing with M1 as four cells of 28 fingers (3.73 dB as extracted), so they are given as gains over that figure.

## Cause

Most of the capacitance is in the devices as the kit draws them and in the capacitor plates, not in the channel:
- a 28-finger RF cell from the generator, extracted alone, has 12.7 fF from its gate ring to the substrate and 15 fF between its drain and source stripes, so M1 as four such cells put about 50 fF on g1 and 60 fF between d1 and s1;
- a MIM bottom plate, extracted alone, has 9.5 fF per 1000 um2 to the substrate, which comes to about 33 fF on g1 from Cin, 19 fF on rfout from Cout and 12 fF on gb from Cc, the nets on the second (bottom) pin in the schematic.

Our first drawing made it worse by tapping every finger of the RF transistors. The drain and source stubs then ran side by side on Metal4 up to their trunks, and d1 to s1 came to 256 fF, d2 to s2 70 fF and vdd to sb 169 fF. S21 was -1.53 dB. We changed the RF transistors to one 1 um stub per terminal and cell, which gave 3.69 dB, then ordered the trunks so that a quiet line sits between RF nets (3.73 dB) and drew M1 as two cells of 56 fingers instead of four of 28, which shortens the gate rings (3.97 dB).

## Open

The row s21 on the extracted core is missed by about 5 dB. What is left is for the circuit, where two changes could be tried: swapping the plates of Cin (its bottom plate on g_in, ahead of Lg's match) and of Cc and Cout, and sizing the signal path against the extracted capacitance. Neither was tried here.
