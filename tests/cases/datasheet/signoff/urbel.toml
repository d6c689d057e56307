include = "signoff/urbel.limits.toml"
