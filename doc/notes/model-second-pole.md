# The model's second pole dropped by OpenVAF

The first model bench run at tt put the model 0.96 dB above the transistors at 6 GHz and 2.2 dB above them at 10.6 GHz, although every block fit was within 0.6 dB of its block run and the product of the block runs matched the amplifier's S21 within 0.01 dB. The model's own S21 from ngspice did not follow its equations. `chain_s21` in `kitwell/model.py`, with the same card, gave 13.88 dB at 6.1 GHz where ngspice gave 14.70 dB, and the gap grew with frequency exactly as a missing pole at 13.4 GHz would.

The common-gate node's scale resistance was a `real` variable given a constant inside the analog block, and the capacitor computed from it did nothing in the compiled model. The first node's capacitor and choke, computed from parameters, worked. We made the scale resistance a `localparam`, and the model then matched `chain_s21` to better than 0.001 dB over the band. The pytest case `test_model_s21_follows_its_equations` compiles the model and holds its S21 to the equations, so a compiler change that does this again fails CI.

With the fix, `signoff sim signoff/kitwell.toml model --corner tt,ss_hot --samples 0` gave s21_error_db of 0.17 dB at tt and 0.36 dB at ss_hot on the extracted core.
