kit = "sky130"
top = "detector"
netlist = "netlists/detector.spice"
limits = "signoff/detector.limits.toml"
corner = "tt_room"
