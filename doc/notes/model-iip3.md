# IIP3 of the model

The first model took its only nonlinearity from M1, a DC sweep of M1's gate with its drain held. It read IIP3 of +7.1 dBm at tt and +13.1 dBm at ff_cold, which would put each output tone at about +20 dBm, far beyond what a follower with a 7.6 mA sink can drive into 50 Ohm from 1.2 V. A 6 GHz single-tone transient of the extracted core at tt, with the inner nets saved, showed where the gain goes at -15 dBm: -1.14 dB from d1 to d2 (the common-gate stage, whose drain at 0.59 V runs towards triode), -1.00 dB from the follower's gate to its source, and +0.31 dB of expansion in M1. This was a scratch deck under build/ on the probe netlist of the model bench, not committed.

We added two terms to the model, each from a block run of its own. The follower's third-order term comes from a DC sweep of its bias line with the RF load standing in as 50 Ohm from sb to its own operating voltage. The common-gate stage's comes from its compression between two 6 GHz test currents into d1 (10 and 60 mV at d1). M1's cubic is now also referred to its gate through the input network. The model then read -7.88 dBm at tt on the release 0.3 core, and reads -7.79 dBm on the redrawn core.

`make tones` checks it on the extracted transistors at tt, with two 130 ns runs of two tones at 6.00 and 6.01 GHz, and writes the result to doc/tones.csv, which `make results` sets beside the model's row. On the redrawn core the products at -25 dBm per tone are 33.20 dB down (IIP3 -8.40 dBm), and at -20 dBm 22.58 dB down (IIP3 -8.71 dBm), a slope of 3.12. The transistors therefore miss the stretch row's -8 dBm at tt, while the model reads -7.79 dBm there and is 0.6 dB optimistic. On the release 0.3 core the same runs gave -8.29 and -8.61 dBm. The transistor run was made at tt alone, because each level takes about 30 minutes, so the other corners rest on the model (-9.48 dBm at ss_cold to -6.35 dBm at ff_hot, from the model bench in `signoff run signoff/kitwell.toml`).

## Bounded compression

Each stage of that model was g (x + c x^3), which has its peak at x = sqrt(-1/(3c)) and falls beyond it. A 6 GHz single tone on the tt card that `model/cards/` held for the release 0.3 core (model only, a scratch deck under /tmp, not committed; the same card is kept as tests/cases/model_card_tt.spice) gave -3.43 dBm out at -7 dBm in, -23.54 dBm at -5 dBm and +33.71 dBm at 0 dBm, with rfout swinging tens of volts. We first replaced each stage by v tanh(x/v) with v = sqrt(-1/(3c)), which has the same slope and cubic. Its fifth-order term works against the cubic, so at the tone levels of `make tones` (-25 and -20 dBm) the products grew only 2.74 dB per dB at tt and 2.65 at ss_cold, below the bench's 2.7, and the model's IIP3 at tt rose to -7.56 dBm against -8.29 dBm on the transistors. These figures come from the model's tone deck run on the committed cards of the five corners, and the tt IIP3 also from `signoff sim signoff/kitwell.toml model --corner tt --samples 0` on the extracted core.

The model now follows the fitted cubic up to its peak and holds the peak beyond it. Below the peak it is the cubic itself, so the two tones read exactly what the pure cubic reads at the same levels (-7.82 dBm with a slope of 2.93 at tt, -9.54 dBm with 2.88 at ss_cold, from the same runs). On that card the single tone then rises monotonically to -0.13 dBm out at +5 dBm in, with -0.38 dBm at -7 dBm in and the 1 dB compression point at about -16.9 dBm in. `test_output_power_rises_and_stays_within_the_supply` holds the sweep to this. The model bench moved its tones from -30 and -24 dBm to the levels of `make tones`, so the model and the transistors are compared at the same drive.

