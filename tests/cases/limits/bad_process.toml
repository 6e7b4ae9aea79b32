kind = "analog"
kit = "sky130"
[[corner]]
name = "xx_room"
process = "xx"
vdd = 1.2
temp = 27
