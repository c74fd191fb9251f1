include = "signoff/primitives.limits.toml"
name = "losses-case"
