# Gain of the extracted core

On the extracted core, S21 at tt falls from 13.05 dB (schematic without wire loads) to 8.27 dB, both at 10.6 GHz, so the row s21 on the drawn core is missed at every corner but ff_cold. The transistor models are not the cause. With every capacitor of the extraction taken out, the same netlist gives 13.36 dB. The loss comes from the extracted capacitance, up to 120 fF on a node of the signal path (g1), where the schematic had carried 5 to 20 fF of estimated wire load.

## What was run

The figures come from `signoff sim CONFIG BENCH --corner CORNER --samples 0 -j 1`, where CONFIG was a copy of `signoff/kitwell.toml` under build/ with the layout key and `parasitics = "c"` on lna_core. The sp deck was a copy of `benches/sp.sp` without its operating-point prints (v_follower and the eight saturation margins), and the noise deck a copy of `benches/noise.sp` without its per-device shares, because neither runs on an extracted netlist. The schematic figures are `signoff/kitwell.toml` itself with `--schematic`. For the share of each node, the extracted run deck was run by hand with the capacitors on one group of nets removed.

| extracted netlist, tt | S21 min (dB) | S11 max (dB) |
|---|---|---|
| as extracted | 8.27 | -1.00 |
| without any capacitance from the extraction | 13.36 | -0.97 |
| without the capacitance on d1 | 9.30 | -0.93 |
| without the capacitance on g1 | 10.32 | -1.00 |
| without the capacitance on s1 | 8.60 | -0.98 |
| without the capacitance on g_in | 8.60 | -1.00 |
| without the capacitance on d2, s2 and pk | 10.73 | -1.03 |
| without the capacitance on sb, gb and rfout | 11.90 | -1.00 |

At the five corners, with the same copies:

| corner | S21 min (dB) | S11 max (dB) | k min | abs(delta) max |
|---|---|---|---|---|
| tt | 8.27 | -1.00 | 26.7 | 0.58 |
| ss_hot | 5.35 | -0.80 | 30.3 | 0.51 |
| ss_cold | 7.56 | -0.90 | 27.9 | 0.53 |
| ff_cold | 10.30 | -1.25 | 24.5 | 0.64 |
| ff_hot | 8.43 | -1.11 | 26.6 | 0.62 |

The noise figure on the extracted core is 3.87 dB at tt and 10.6 GHz (3.34 dB on the schematic). The supply bench did not finish within signoff's 30 minutes on the extracted core of the previous sizes, against about 6.5 minutes on the schematic, so its run time needs a look before `signoff/kitwell.toml` can simulate the drawn core.

## Cause

Most of the capacitance is in the devices as the kit draws them and in the capacitor plates, not in the channel. We extracted the core once more with every device and its own straps but without the channel, trunks and stubs (Magic on a copy of the script under build/), and summed the capacitance on each terminal:
- each 18-finger cell of M1 has 17.2 fF on its gate, 26.1 fF on its drain and 24.1 fF on its source;
- M2 has 21.1 fF on its gate and 23.0 fF on its drain, Mb 15.7 fF on its gate and 21.6 fF on its source;
- the MIM plates carry 22 to 31 fF each on the large capacitors, the bottom plate (the second schematic pin, on Metal5) the most: 28.0 fF on g1 from Cin, 31.2 fF on rfout from Cout, 19.0 fF on gb from Cc and 23.6 fF on s2 from C01.

Our first drawing made it worse by tapping every finger of the RF transistors. With the earlier sizes (M1 of 224 um in 2 um fingers), the drain and source stubs ran side by side on Metal4 up to their trunks, d1 to s1 came to 256 fF, d2 to s2 70 fF and vdd to sb 169 fF, and S21 at tt was -1.53 dB. One 1 um stub per terminal and cell brought it to 3.69 dB, a quiet line between RF trunks to 3.73 dB, and M1 in two cells instead of four, which shortens the gate rings, to 3.97 dB. The drawing has kept all three.

## Open

The row s21 on the extracted core is missed by 0.7 dB at tt and 3.7 dB at ss_hot. What is left is for the circuit, where two changes could be tried: swapping the plates of Cin (its bottom plate on g_in, ahead of Lg's match) and of Cc and Cout, and sizing the signal path against the extracted capacitance. Neither was tried here.
