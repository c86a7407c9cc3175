[[corner]]
name = "tt"

[[corner]]
name = "ss"

[[corner]]
name = "ff"

[[spec]]
name = "main"
figure = "main.iout_ua"
min = 15
max = 30
unit = "uA"

[[spec]]
name = "rout_stretch"
figure = "rout.rout_mohm"
min = 20
unit = "MOhm"
stretch = true
