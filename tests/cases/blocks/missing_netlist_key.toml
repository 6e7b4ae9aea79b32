kit = "sky130"
top = "detector"
limits = "signoff/detector.limits.toml"
