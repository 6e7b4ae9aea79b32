kit = "nokit"
top = "detector"
netlist = "netlists/detector.spice"
limits = "signoff/detector.limits.toml"
