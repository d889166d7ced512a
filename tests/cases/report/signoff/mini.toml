include = "signoff/mini.limits.toml"

[[bench]]
name = "shutter"
deck = "benches/shutter.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
