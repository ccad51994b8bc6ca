# Kitwell LNA datasheet

Kitwell is a 3.1 to 10.6 GHz low-noise amplifier hard macro on IHP SG13G2 for impulse-radio UWB receivers. It runs from 1.2 V on sg13_lv devices and is powered down between bursts, drawing a few nanoamperes at typical and coming back within 22 ns of the enable edge. The input is a Miller-feedback wideband match: a common-source stage (M1) sees only a series gate coil Lg and a source coil Ls, and the rest of its input impedance comes from its own gate-drain capacitance multiplied by the gain into its drain load. A common-gate stage (M2) with a shunt-peaked resistive load and a source follower (Mb with the sink Mi) follow, and a bias block mirrors the reference current into every gate and pulls every gate low when `en` falls.

```
              +-------------------------- lna_core --------------------------------+
rfin --Lg-- g_in --Cin-- cs_stage --C01-- cg_stage --Cc-- sf_buffer --Cout------- rfout
              |          M1, RL1         M2, RL2         Mb, Mi                    |
              |            | s1            | s2   | pk                             |
              |          bias: iref mirrors, enable inverters, power-down switches |
              +------------|---------------|------|------------------------------+
                           Ls              Lc     Lpk            iref, en
                           |               |      |
                          vss             vss    vdd
```

The drawn core `lna_core` is 505 by 119 um, with vdd and vss on TopMetal2 rails across the core, labelled beside each stage. The four coils are placed outside it and are modelled as lumped coils with a Q of 10 at both band edges (Lg 0.58 nH, Ls 0.03 nH, Lc 1.8 nH, Lpk 2.3 nH).

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | RF input, 50 Ohm, DC-blocked on chip |
| rfout | output | RF output, 50 Ohm, DC-blocked on chip |
| en | input | enable, CMOS level to vdd, high = active, must be driven |
| iref | input | reference current, 100 uA into the pin, sunk by an nmos diode that stays on in power-down |
| vdd | supply | 1.2 V nominal |
| vss | ground | substrate, coil and RF ground of both ports |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 85 | C |
| reference current into iref | | 100 | | uA |
| source and load impedance | | 50 | | Ohm |
| en edge (as characterised) | | 200 | | ps |

The reference current comes from the receiver's own bias generator and is not counted in the supply figures below.

Every figure holds with vss as the ground of both RF ports and of the coils, and with vdd decoupled to vss beside the macro. Inductance in the vss return, or a supply fed through bond wires with only the macro's own decoupling, makes both variants potentially unstable (Rollett k below 1).

## Electrical characteristics

Min and max are taken over the five corners of the specification (tt at 1.2 V and 27 C, ss_hot and ss_cold at 1.08 V with 85 and -40 C and wcs passives, ff_cold and ff_hot at 1.32 V with -40 and 85 C and bcs passives), and typ is tt. The source column names the netlist and the run. "Extracted" means the drawn core after capacitance-only extraction, with the lumped coils, as CI simulates it in `signoff run signoff/kitwell.toml` (figures also in doc/results.md, from `make results`). The S21 at 6 GHz and the model rows come from `signoff sim signoff/kitwell.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, which `make plots` also runs.

| parameter | condition | min | typ | max | limit | source |
|---|---|---|---|---|---|---|
| S21, minimum over the band | 3.1 to 10.6 GHz | 6.38 (ss_hot) | 9.36 | 11.41 (ff_cold) | at least 9 dB | extracted, signoff run |
| S21 at 6 GHz | | 11.09 (ss_hot) | 13.67 | 15.39 (ff_cold) | | extracted, model bench reference run |
| S21 minimum with mismatch | 20 samples at tt | 9.10 | | 9.53 | at least 9 dB | extracted, signoff run |
| S11, maximum over the band | 3.1 to 10.6 GHz | -1.04 (ff_cold) | -0.83 | -0.64 (ss_hot) | at most -6 dB | extracted, signoff run |
| noise figure, maximum over the band | 3.1 to 10.6 GHz | 2.56 (ff_cold) | 3.53 | 4.89 (ss_hot) | at most 6 dB | extracted, signoff run |
| Rollett k, minimum | 0.5 to 20 GHz | 21.0 (ff_cold) | 22.4 | 24.5 (ss_hot) | above 1 | extracted, signoff run |
| abs(delta), maximum | 0.5 to 20 GHz | 0.51 (ss_hot) | 0.58 | 0.64 (ff_cold) | below 1 | extracted, signoff run |
| wake-up time | 200 ps en edge to within 1 dB | 14.2 (ff_hot) | 16.4 | 20.1 (ss_cold) | at most 40 ns | extracted, signoff run |
| wake-up after 15 ns of power-down | | 14.2 (ff_hot) | | 20.1 (ss_cold) | at most 40 ns (own row) | extracted, wake_short bench |
| supply current, enabled | | 16.98 (ss_cold) | 19.83 | 22.56 (ff_hot) | | extracted, model bench bias run |
| active power | tt | | 23.80 | | at most 24 mW | extracted, signoff run |
| active power with mismatch | 20 samples at tt | 22.84 | 23.79 (mean) | 24.66 | at most 24 mW (own row) | extracted, signoff run |
| supply current, powered down | | | 0.033 (tt) | 1.29 (ff_hot) | at most 10 uA at ff_hot | extracted, signoff run and make plots |
| model against transistors, S21 at 6 GHz | | 0.04 (ff_hot) | 0.08 | 0.27 (ss_hot) | at most 1 dB | model and extracted, model bench |
| IIP3, tones at 6.00 and 6.01 GHz | | -9.48 (ss_cold) | -7.79 | -6.35 (ff_hot) | at least -8 dBm (stretch) | model, model bench |

Both S21 and S11 have their worst point at a band edge. The S21 minimum falls at 10.6 GHz at every corner and every S11 maximum between 3.25 and 3.4 GHz. The powered-down current at tt and the currents after a second enable come from `make plots` (`signoff sim signoff/kitwell.toml supply --corner tt,ff_hot --samples 0`, extracted).

![S21 at the five corners](plots/s21.png)

![S11 at the five corners](plots/s11.png)

![Noise figure at the five corners](plots/nf.png)

## Power-down and wake-up

While `en` is low, every nmos bias line is held at vss, the pmos gates at vdd and the follower's source at vss, so the signal devices carry only leakage. The iref diode stays on and takes the bench reference current, which is not counted. The supply current falls from 19.8 mA to below 1 uA within about 40 ns of the falling edge at tt, and settles at 0.033 uA at tt and 1.29 uA at ff_hot.

When `en` rises, the mirror lines settle within a few nanoseconds. M1's gate and the follower's gate, which sit behind large RC time constants (Rb1 with Cin, Rgb with Cc), get a fast-charge path for a pulse timed by a capacitor charged from a copy of the master current, so the pulse tracks the process corner. The amplifier is within 1 dB of its final gain 14.2 to 20.1 ns after the 50% point of a 200 ps edge. A power-down as short as 15 ns re-arms the pulse timer, and the wake-up after it is the same (14.2 to 20.1 ns, note *Wake-up after a short power-down*). The second enable in the supply plot returns to the same active current (19.83 mA at tt, 22.55 mA at ff_hot).

![Wake-up envelope at ss_cold and ff_hot](plots/wake.png)

![Supply current through enable, power-down and enable](plots/supply.png)

## Input match

The match does not meet its row, and for this input stage it cannot together with 9 dB of S21. The kept sizing is in effect a series-L match. C01 and the choke Lc resonate at 2.42 GHz, so M1's drain sees little load and the Miller multiplication of its gate-drain capacitance is small (a gain of 0.9 to 1.5 from g1 to d1). The gate then looks like 0.31 to 0.33 pF through Cin, where a 50 Ohm match over the whole band with one series coil needs at least 0.63 pF. S11 is between -0.6 and -1.0 dB at the low band edge and improves to about -4.6 dB at 10.6 GHz. Every sizing that brought S11 towards -6 dB cost S21 dB for dB or worse, so S21 was given priority. The trade is kept as a Pareto of the worst S21 against the worst S11 (note *S21 against S11 at the low band edge*). A receiver that needs a 50 Ohm input must provide its own match or accept the reflection, which also sets the noise match seen by the antenna. The npn13G2 input variant below is meant for such receivers.

![S21 against S11 Pareto of the input match](plots/pareto.png)

## The npn13G2 input variant

`kitwell_hbt` has the same ports, operating conditions, enable pin and bias current, and is placed the same way. After en falls its supply current takes longer to fall than the sg13_lv macro's, because Rcc recharges Cc1 and C01 once Q1's collector rises to vdd, so it is still above 1 uA 40 ns after the falling edge at tt. Its input stage is 30 single-emitter npn13G2 devices (Q1) with a series base coil Lb (0.5 nH) and an emitter coil Le (0.08 nH), and its common-gate stage, follower and bias block are the sg13_lv macro's. Q1 is biased from a two-emitter replica on Q1's emitter strap, with a base resistor that copies Q1's base-current drop, so its 7.7 mA track beta. The drawn core `lna_core_hbt` is 677 by 120 um. Its coils are Lb 0.5 nH, Le 0.08 nH, Lc 1.0 nH and Lpk 2.3 nH, each with a Q of 10 at both band edges.

Min and max are over the same five corners, and every figure is from the extracted core with the lumped coils, in `signoff run signoff/kitwell_hbt.toml`, except the model rows, which come from `signoff sim signoff/kitwell_hbt.toml model --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`.

| parameter | condition | min | typ | max | limit | sg13_lv macro, worst |
|---|---|---|---|---|---|---|
| S21, minimum over the band | 3.1 to 10.6 GHz | 9.42 (ss_hot) | 12.62 | 14.26 (ff_cold) | at least 9 dB | 6.38 (ss_hot) |
| S21 minimum with mismatch | 20 samples at tt | 12.24 | | 12.94 | at least 9 dB | 9.10 |
| S11, maximum over the band | 3.1 to 10.6 GHz | -9.01 (ff_cold) | -8.19 | -7.36 (ff_hot) | at most -6 dB | -0.64 (ss_hot) |
| noise figure, maximum over the band | 3.1 to 10.6 GHz | 1.80 (ff_cold) | 2.61 | 3.75 (ss_hot) | at most 6 dB | 4.89 (ss_hot) |
| Rollett k, minimum | 0.5 to 20 GHz | 29.6 (ff_cold) | 31.9 | 34.0 (ss_hot) | above 1 | 21.0 (ff_cold) |
| abs(delta), maximum | 0.5 to 20 GHz | 0.47 (ss_hot) | 0.55 | 0.63 (ff_cold) | below 1 | 0.64 (ff_cold) |
| wake-up time | 200 ps en edge to within 1 dB | 15.6 (ff_hot) | 19.4 | 24.2 (ss_cold) | at most 40 ns | 20.1 (ss_cold) |
| wake-up after 15 ns of power-down | | 15.6 (ff_hot) | | 22.4 (ss_cold) | at most 40 ns (own row) | 20.1 (ss_cold) |
| active power | tt | | 22.17 | | at most 24 mW | 23.80 |
| active power with mismatch | 20 samples at tt | 21.09 | 22.21 (mean) | 23.29 | at most 24 mW (own row) | 24.66 |
| supply current, powered down | ff_hot | | | 0.87 | at most 10 uA | 1.29 |
| S21, minimum from 3.1 to 14 GHz | | 2.49 (ss_hot) | 6.01 | 8.54 (ff_cold) | at least 9 dB (own stretch row) | |
| S11, maximum from 3.1 to 14 GHz | | -9.01 (ff_cold) | -8.19 | -7.36 (ff_hot) | at most -6 dB (own stretch row) | |
| model against transistors, S21 at 6 GHz | | 0.42 (ss_hot) | 0.70 | 1.02 (ff_cold) | at most 1 dB | 0.27 (ss_hot) |
| IIP3, tones at 6.00 and 6.01 GHz | -35 and -30 dBm per tone | -13.72 (ss_cold) | -11.71 | -10.09 (ff_hot) | at least -8 dBm (stretch) | -9.48 (ss_cold) |

The match holds at every corner, with S11 at -7.4 dB or better, and the noise figure is about 1.3 dB lower than the sg13_lv macro's at its worst corner. The gain's minimum sits at 10.6 GHz at ss_hot and ss_cold and at 3.1 GHz at the other corners. Above the band S21 falls to between 2.5 and 8.5 dB at 14 GHz, because the drawn capacitance of the shared common-gate stage and follower sets the top of the response, while S11 stays below -7 dB up to 14 GHz. The variant has about 3 dB more gain than the sg13_lv macro at tt and so a lower IIP3, about -11.7 dBm on the model at tt. Its model's tones run at -35 and -30 dBm per tone, 10 dB below the sg13_lv macro's, because at the higher levels the model was already compressing.

The variant's model uses the same Verilog-A file, with parameters fitted on its own core by its model bench. No card of the variant ships, and the cards in model/cards are the sg13_lv macro's. Its input stage's band-pass is fitted to the linear magnitude rather than in dB, and even so the model reads 0.4 to 1.0 dB low at 6 GHz and misses the 1 dB row at ff_cold, because its series RLC input network cannot follow the variant's input resistance, which falls from about 52 to 28 Ohm across the band (note *Model fit of the npn13G2 variant*). Use it for system work with that in mind.

## Behavioural model

`model/kitwell_lna.va` is a Verilog-A model with the same six ports, for OpenVAF and ngspice. We fit its parameters at each corner from block simulations of the extracted core, never from the amplifier's own S21:

- the input network (a series R, L and C fitted to the input impedance) and M1's transconductance with its third-order term, from an AC run and a DC sweep of M1's gate with its drain held;
- the input stage's band-pass (a parallel RLC at the model's first node, carrying the low and the high band poles), from the gain from rfin to M1's drain;
- the common-gate stage's gain, pole and compression, from a test current injected at M1's drain, in AC and in two 6 GHz transients;
- the follower's gain, output resistance and third-order term, from a test current at its input and a DC sweep of its gate with its RF load standing in as 50 Ohm at DC;
- the input-referred noise at 6 GHz, from a .noise run;
- the bias state's time constants and the supply currents, from an enable and power-down transient.

The model bench (`python3 -m kitwell model`, the bench `model` of the sign-off configuration) then compares the model's S21 at 6 GHz with the extracted transistors and runs two tones on the model for IIP3. Fitted cards of the sg13_lv macro for the five corners are in `model/cards/`, written by `make model-cards`. At tt the main parameters are:

| parameter | value | meaning |
|---|---|---|
| r_in, l_in, c_in | 13.1 Ohm, 0.63 nH, 0.31 pF | input network |
| gm, cubic | 61.9 mS, -0.53 1/V^2 | M1, third-order term referred to the model's gate node |
| r_first, f_first, q_first | 20.4 Ohm, 7.62 GHz, 0.69 | input stage band-pass |
| gain_second, f_second, cubic_second | 5.11, 11.6 GHz, -8.9 1/V^2 | common-gate stage |
| gain_out, r_out, cubic_out | 0.79, 34.8 Ohm, -0.30 1/V^2 | follower |
| noise_in | 6.77e-19 V^2/Hz | noise added at the input |
| tau_on, tau_off | 8.3 ns, 0.40 ns | bias state |
| i_active, i_down | 19.83 mA, 0.040 uA | supply current |

![Model S21 against the extracted transistors](plots/model.png)

To use the model in a receiver simulation, compile it and load it in ngspice's `.spiceinit`, include the card of the corner, and instance it with the port order of the macro:

```
openvaf model/kitwell_lna.va -o kitwell_lna.osdi
* .spiceinit:  osdi kitwell_lna.osdi
.include model/cards/kitwell_tt.spice
N1 rfin rfout en iref vdd vss kitwell
```

Note what the model leaves out. Its S-parameters hold only while it is enabled, because it keeps its input network and output resistance when the bias state is zero. S21 agrees within 0.3 dB at 6 GHz and within about 1 dB at the band edges (see the plot), and S11 comes from the series RLC fit, which reads about 0.4 dB more reflective than the transistors at 3.1 GHz at tt. The noise source is white and was fitted at 6 GHz alone, so the model's noise figure does not follow the transistors' rise towards 10.6 GHz. `en` switches at half the supply. The iref pin is a resistor that holds the reference's operating voltage. The wake-up is a single exponential whose time constant is taken from the product of the stage currents, so on the release 0.3 core its 1 dB time was 1.7 to 3.6 ns longer than the transistors' (19.1 ns against 16.9 ns at tt; not taken again on the redrawn core), and it does not show the fast-charge pulse.

IIP3 on the model is set by the common-gate stage, whose drain runs out of headroom on large swings, and by the follower, in about equal parts. M1's own third-order term is small. Each of the three stages follows its fitted cubic up to the cubic's peak and is held at that peak for larger swings, so the output saturates instead of folding back. Beyond about 1 dB of compression the model is only a rough guide, because every cubic was fitted at small swings. The model's tones run at the same two levels as `make tones` (-25 and -20 dBm per tone), and IIP3 is taken at the lower one. At tt the model reads -7.79 dBm. Two tones on the extracted transistors (`make tones`, doc/tones.csv) give -8.40 dBm at -25 dBm per tone and -8.71 dBm at -20 dBm, so the transistors miss the stretch row's -8 dBm at tt, and the model is 0.6 dB optimistic there (note *IIP3 of the model*). The transistors were run at tt alone.

## Rows that are not met

| row | best figure | reason |
|---|---|---|
| S21 at least 9 dB at every corner | 6.38 dB at ss_hot and 8.69 dB at ss_cold (9.36 dB at tt) | gm falls at 1.08 V and 85 C, the power limit applies at tt, and the drawn capacitance and the rated straps cost about 2 dB against the schematic. Seventeen numbered attempts are in the note *Gain of the extracted core*. The crossings are in doc/crossings.md |
| S11 at most -6 dB | -0.64 dB at ss_hot | out of reach for this input stage together with 9 dB of S21 (note *S21 against S11 at the low band edge*) |
| S11 at most -10 dB (stretch) | -0.64 dB at ss_hot | as above |
| active power over 20 mismatch samples (own row) | 24.66 mW in the worst sample, 6 of 20 above 24 mW | re-centring costs S21 at tt (note *Active power over the mismatch samples*) |
| IIP3 at least -8 dBm on the model (stretch) | -9.48 dBm at ss_cold, -8.26 dBm at ss_hot, met at tt, ff_cold and ff_hot | the common-gate stage's headroom at 1.08 V; the transistors miss it at tt too |

Every other row of the specification is met at every corner on the extracted core.

For the npn13G2 variant:

| row | best figure | reason |
|---|---|---|
| model against the transistors, at most 1 dB | 1.02 dB at ff_cold (0.42 to 1.02 dB) | the model's input network and first stage cannot follow the variant's input; three attempts in the note *Model fit of the npn13G2 variant* |
| S11 at most -10 dB (stretch) | -7.36 dB at ff_hot | the match is a Miller-feedback match with one base coil |
| IIP3 at least -8 dBm on the model (stretch) | -10.09 dBm at ff_hot, -11.71 dBm at tt | the variant's larger gain into the common-gate stage |
| S21 at least 9 dB from 3.1 to 14 GHz (own stretch row) | 2.49 dB at ss_hot, 8.54 dB at ff_cold | the shared stages' drawn capacitance sets the top of the response |

Every other row of the specification is met at every corner on the variant's extracted core.
