[[spec]]
name = "mismatch"
figure = "mismatch.error_pct"
max = 4
unit = "%"
samples = 50
