include = "tests/cases/glance/kitwell.limits.toml"

[[bench]]
name = "sp"
deck = "benches/sp.sp"

[[bench]]
name = "supply"
deck = "benches/supply.sp"
