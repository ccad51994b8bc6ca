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
