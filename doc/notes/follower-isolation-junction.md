# Isolation junction at the follower source

Mb has its body on its own source (sb), which needs an isolated p-well in a deep n-well. The schematic holds the plain RF transistor with its bulk on sb and no isolbox, because LVS only matches the isolated device that way, and extraction does not see the isolation junction either. The junction between the p-well and the deep n-well therefore hangs on sb in silicon but in no netlist we simulate. We checked once what it costs, with the kit's isolbox model.

## How it was run

A scratch copy of the sp bench added one instance to the sf_buffer subcircuit, with the n-well tie on vdd and the substrate on vss:

```
Xiso sb vdd vss isolbox l=20u w=10u
```

Everything else was the final schematic netlist (Mb as 4 instances of four 4 um fingers, body on sb). The isolbox size is an estimate. Mb's 16 fingers take about 8 um by 4 um of active area, and the isolated construction (guard ring, n-well ring, deep n-well) takes about six times the area of the same device with its body on vss, which gives roughly 10 um by 20 um. A box of 15 um by 28 um shows what a looser layout costs. At 10.6 GHz the junction is 125 fF (10 by 20 um) and 281 fF (15 by 28 um) at tt, and 128 fF and 288 fF at ss_hot, from an AC run of the isolbox alone at sb's operating voltage (0.47 V at tt, 0.34 V at ss_hot).

## Result

S21 is the minimum over 3.1 to 10.6 GHz and S22 the maximum over the band, both from the schematic with the scratch deck.

| case | S21 at tt | S21 at ss_hot | S22 at tt | S22 at ss_hot |
|---|---|---|---|---|
| body on sb, no isolbox (as simulated) | 12.01 dB | 9.42 dB | -11.25 dB | -14.05 dB |
| isolbox 10 by 20 um | 11.71 dB | 9.03 dB | -10.95 dB | -10.09 dB |
| isolbox 15 by 28 um | 10.97 dB | 8.16 dB | -6.52 dB | -5.83 dB |
| body on vss, same sizes | 11.22 dB | 8.69 dB | -10.39 dB | -12.62 dB |

The junction costs 0.3 to 0.4 dB of S21 at 10.6 GHz with a compact well and 1.0 to 1.3 dB with the larger one, and it worsens S22 more than S21 because it loads the output node directly. Tying the body to vss costs about 0.75 dB at the same sizes. So the isolated p-well only pays off if it is drawn tightly (about 200 um2 for this Mb), and the layout of Mb's well decides between the two. With the compact well, S21 at ss_hot stays at 9.03 dB.

The rows on the extracted core will not include this junction. Until the drawn well is known, the S21 figures from the schematic should be read as 0.3 to 0.4 dB optimistic at 10.6 GHz.
