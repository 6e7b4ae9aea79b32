kit = "sky130"
top = "detector"
netlist = "netlists/absent.spice"
limits = "signoff/detector.limits.toml"
