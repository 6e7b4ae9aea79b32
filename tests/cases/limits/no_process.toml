kind = "analog"
kit = "sky130"
[[corner]]
name = "tt_room"
vdd = 1.2
temp = 27
