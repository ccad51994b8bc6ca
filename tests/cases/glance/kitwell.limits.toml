kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "s21"
figure = "sp.s21_min_db"
min = 9
unit = "dB"
about = "minimum S21 over 3.1 to 10.6 GHz"

[[spec]]
name = "s11"
figure = "sp.s11_max_db"
max = -6
unit = "dB"
about = "maximum S11 over 3.1 to 10.6 GHz"

[[spec]]
name = "delta"
figure = "sp.delta_max"
max = 1
about = "maximum |delta| from 0.5 to 20 GHz"

[[spec]]
name = "pd_current"
figure = "supply.i_pd_ua"
max = 10
unit = "uA"
about = "vdd current in power-down"
corners = ["ff_hot"]
reason = "the specification names the fast corner at 85 C"

[[spec]]
name = "power"
figure = "supply.p_active_mw"
max = 24
unit = "mW"
about = "vdd power while enabled"
corners = ["tt"]
reason = "the specification names the typical corner"

[[spec]]
name = "s21_mismatch"
figure = "sp.s21_min_db"
min = 9
unit = "dB"
about = "minimum S21 with device mismatch, every sample"
samples = 10

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
max = 1
unit = "dB"
about = "S21 error of the model at 6 GHz"

[[spec]]
name = "s11_stretch"
figure = "sp.s11_max_db"
max = -10
unit = "dB"
about = "maximum S11 over 3.1 to 10.6 GHz"
stretch = true
