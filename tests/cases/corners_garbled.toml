include = "signoff/doglock.limits.toml"

[[corner]
name = "slow_cold"
