include = "signoff/megmira.limits.toml"

[[spec]]
name = "glitch"
figure = "selftest.glitch_pct"
max = 2
unit = "%"
