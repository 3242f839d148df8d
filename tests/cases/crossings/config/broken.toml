include = "limits.toml"
[[corner]
name = "ss_bcs"
