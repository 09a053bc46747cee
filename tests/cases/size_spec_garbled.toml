limits = "signoff/dac10.limits.toml"
bits = 10
[redundancy
lambda = 4
