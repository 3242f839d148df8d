include = "limits.toml"

[[corner]]
name    = "ss_bcs"
process = "ss"
vdd     = 3.0
temp    = 85
