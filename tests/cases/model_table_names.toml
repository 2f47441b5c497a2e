include = "signoff/inctia.limits.toml"

[[cell]]
name = "ota_amp"
