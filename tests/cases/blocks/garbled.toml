kit = "sky130"
top = "detector
netlist = "netlists/detector.spice"
