# every process corner at both ends of the supply and of the temperature range, outside ci;
# the passives follow their process corner as in sign-off

[[corner]]
name = "tt_1v62_0c"
process = "tt"
vdd = 1.62
temp = 0

[[corner]]
name = "tt_1v62_100c"
process = "tt"
vdd = 1.62
temp = 100

[[corner]]
name = "tt_1v98_0c"
process = "tt"
vdd = 1.98
temp = 0

[[corner]]
name = "tt_1v98_100c"
process = "tt"
vdd = 1.98
temp = 100

[[corner]]
name = "ss_1v62_0c"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_1v62_100c"
process = "ss"
vdd = 1.62
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ss_1v98_0c"
process = "ss"
vdd = 1.98
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ss_1v98_100c"
process = "ss"
vdd = 1.98
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ff_1v62_0c"
process = "ff"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_1v62_100c"
process = "ff"
vdd = 1.62
temp = 100
res = "low"
cap = "low"

[[corner]]
name = "ff_1v98_0c"
process = "ff"
vdd = 1.98
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_1v98_100c"
process = "ff"
vdd = 1.98
temp = 100
res = "low"
cap = "low"
