# RF model of the signal transistors

M1, M2 and Mb use the kit's RF transistor symbol (sg13_lv_rf_nmos, rfmode=1), so that the rows on the extracted core include each finger's gate resistance and the RF model's capacitances. The lumped RF model does not scale its gate network with the finger count (it adds a fixed gate resistance of about 40 Ohm per instance), so each device is drawn as repeated instances of four fingers. M1 is `M1[1:9]` and Mb is `Mb[1:4]`, each instance with four 4 um fingers, and M2 is `M2[1:7]` with four 2 um fingers. In rfmode the kit adds a fixed width (dwq, 0.48 um) to every finger's capacitance, so the 4 um fingers carry less of it per micron than 2 um fingers, which was worth about 0.7 dB at ss_hot.

The Makefile netlists these bus-style names with underscores (`XM1_1_` to `XM1_15_`) through xschem's `bus_replacement_char`. With the default brackets, ngspice reads `@n.xdut.xcore.xcs.xm1[1].nsg13_lv_nmos[vsat]` as an index into `xm1` and the sp bench could not print the saturation margins. The noise bench sums each device's share over its instances.

## M1 gate at 10.6 GHz

The figures below are for the final M1 (144 um, 36 fingers of 4 um, L 0.13 um) at its typical operating point (Vgs 0.721 V, Vds 0.530 V, 9.1 mA). The drain is held by a DC source, so it is an AC short, and the gate is driven with 1 V AC. The gate resistance is Re(1/Y11) and the gate capacitance is Im(Y11)/ω.

| model | instances | gate resistance | gate capacitance, pre_layout=0 | gate capacitance, pre_layout=1 |
|---|---|---|---|---|
| RF, lumped | one of 36 fingers | 41.2 Ohm | 111 fF | 150 fF |
| RF, repeated | 9 of 4 fingers | 5.6 Ohm | 124 fF | 194 fF |
| plain (rfmode=0) | 9 of 4 fingers | 0.70 Ohm | 202 fF | 202 fF |

The plain model has no gate resistor, so its 0.70 Ohm is the channel's own real part. The lumped instance hides part of its capacitance behind its 41 Ohm. The pre-layout estimate (pre_layout=1, the kit's default and what the schematic simulates) adds 57 % to the repeated device's gate capacitance. signoff simulates an extracted transistor with pre_layout=0, where the extracted wiring takes the place of that estimate.

The deck, run from a folder holding the kit's `.spiceinit` with `PDK=ihp-sg13g2 ngspice -b y.sp`, repeats the `XM` line 9 times (or once with `w=144u ng=36`) and sets `rfmode` and `pre_layout` per case:

```
* M1 gate input admittance at 10.6 GHz
.lib cornerMOSlv.lib mos_tt
.temp 27
Vg g 0 dc 0.7205 ac 1
Vd d 0 dc 0.5302
XM0 d g 0 0 sg13_lv_nmos w=16u l=0.13u ng=4 m=1 rfmode=1 pre_layout=1
.control
set num_threads=1
op
ac lin 1 10.6e9 10.6e9
let y11 = -i(Vg)
let rg = real(1/y11)
let cg = imag(y11)/(2*pi*10.6e9)
print rg cg
.endc
.end
```

## What the change cost

With the first-cut sizes (M1 as 28 instances of four fingers, M2 as 5, Mb as 7), the RF model took S21 at tt from 10.01 dB to 6.61 dB and at ss_hot from 7.36 dB to 3.98 dB (`signoff sim signoff/kitwell.toml sp --corner tt`, and `--corner ss_hot`, on the schematic). Almost all of it is the pre-layout estimate. With pre_layout=0 on all three devices the same sizes give 11.18 dB at tt, and the estimate on M1 alone costs 1.4 dB, on Mb alone 0.8 dB and on M2 alone under 0.1 dB (scratch deck, tt). The gain chain was then re-sized against the estimate, as described in the S21 note.

The kept sizes lean on Lpk to hold 10.6 GHz against the estimate. With pre_layout=0 on M1, M2 and Mb, the same sizes give S21 of 13.50, 11.41, 9.96 and 11.40 dB (minimum over the band) at tt, ss_hot, ss_hot_bcs and tt_lowv_hot, with 10.6 GHz now 3 to 5 dB above 3.1 GHz (scratch deck). The extracted core replaces the estimate with the drawn wiring, so the peaking (RL2, Lpk) will need another pass against the extraction.
