include = "tests/cases/corners_nokit.limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
