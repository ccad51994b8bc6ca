include = "signoff/kitwell_hbt.limits.toml"

[library]
cells = ["lna_core_hbt"]
schematic = "build/netlist/{cell}.spice"
parasitics = "c"
bench = "sp"
reason = "RF amplifier blocks with no logic function; the binding rows of the sp, noise, wake and supply benches judge them"

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "sp"
deck = "benches/hbt/sp.sp"
post = "python3 -m kitwell sp"
as_printed = ["s11_max_db"]

[[bench]]
name = "noise"
deck = "benches/hbt/noise.sp"
post = "python3 -m kitwell noise"

[[bench]]
name = "wake"
deck = "benches/hbt/wake.sp"
post = "python3 -m kitwell wake --tone-ghz 6"

[[bench]]
name = "supply"
deck = "benches/hbt/supply.sp"
post = "python3 -m kitwell supply --active 50:90 --down 300:400 --negate"
as_printed = ["i_pd_ua"]

[[bench]]
name = "wake_short"
deck = "benches/hbt/wake_short.sp"
post = "python3 -m kitwell wake --tone-ghz 6"
