kit = "sky130"
top = "amplifier"
netlist = "netlists/detector.spice"
limits = "signoff/detector.limits.toml"
