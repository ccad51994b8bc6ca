# Isolation junction at the follower source

Mb has its body on its own source (sb), which needs an isolated p-well in a deep n-well. The schematic holds the plain RF transistor with its bulk on sb and no isolbox, because LVS only matches the isolated device that way, and extraction does not see the isolation junction either. The junction between the p-well and the deep n-well therefore hangs on sb in silicon but in no netlist we simulate. We checked once what it costs, with the kit's isolbox model.

## How it was run

A scratch copy of the sp bench added one instance to the sf_buffer subcircuit, with the n-well tie on vdd and the substrate on vss:

```
Xiso sb vdd vss isolbox l=24u w=10u
```

Everything else was the final schematic netlist (Mb as 9 instances of four 2 um fingers, body on sb). The isolbox size is an estimate. Mb's 36 fingers take about 18 um by 2 um of active area, and the isolated construction (guard ring, n-well ring, deep n-well) takes about six times the area of the same device with its body on vss, which gives roughly 10 um by 24 um. A box of 15 um by 32 um shows what a looser layout costs. At 10.6 GHz the junction is 152 fF (10 by 24 um) and 323 fF (15 by 32 um) at tt, and 155 fF and 331 fF at ss_hot, from an AC run of the isolbox alone at sb's operating voltage (0.47 V at tt, 0.34 V at ss_hot).

## Result

S21 is the minimum over 3.1 to 10.6 GHz and S22 the maximum over the band, both from the schematic with the scratch deck.

| case | S21 at tt | S21 at ss_hot | S22 at tt | S22 at ss_hot |
|---|---|---|---|---|
| body on sb, no isolbox (as simulated) | 11.34 dB | 8.74 dB | -10.90 dB | -13.49 dB |
| isolbox 10 by 24 um | 10.90 dB | 8.20 dB | -9.56 dB | -8.79 dB |
| isolbox 15 by 32 um | 9.99 dB | 7.15 dB | -5.57 dB | -4.98 dB |
| body on vss, same sizes | 10.49 dB | 7.95 dB | -10.05 dB | -12.11 dB |

The junction costs 0.4 to 0.5 dB of S21 at 10.6 GHz with a compact well and 1.4 to 1.6 dB with the larger one, and it worsens S22 more than S21 because it loads the output node directly. Tying the body to vss costs about 0.8 dB at the same sizes. So the isolated p-well only pays off if it is drawn tightly (under about 250 um2 for this Mb), and the layout of Mb's well decides between the two.

The rows on the extracted core will not include this junction. Until the drawn well is known, the S21 figures from the schematic should be read as 0.4 to 0.5 dB optimistic at 10.6 GHz.
