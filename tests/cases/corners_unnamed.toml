include = "signoff/doglock.limits.toml"

[[corner]]
process = "ss"
vdd = 1.14
