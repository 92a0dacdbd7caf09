include = "signoff/ecl.limits.toml"
name = "ecl"
