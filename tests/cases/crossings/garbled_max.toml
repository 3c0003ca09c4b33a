kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "supply"
figure = "dc.isupply_na"
max = 500
unit = "nA"

[[spec]]
name = "iout"
figure = "dc.iout_na"
min = 60
max = "160 nA"
unit = "nA"
