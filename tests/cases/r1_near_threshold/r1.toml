# R1 case: a near-threshold bias on a plain 3.3 V stack, run on the pout bench
include = "signoff/driver.limits.toml"
name = "r1_near_threshold"

[library]
cells = ["driver"]
layout = ""
schematic = "tests/cases/r1_near_threshold/driver.spice"

[[bench]]
name = "pout"
deck = "build/r1/pout_r1.sp"
post = ".venv/bin/python benches/pout_post.py"
