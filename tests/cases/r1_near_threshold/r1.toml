# R1 case: a near-threshold bias on a plain 3.3 V stack, run on the pout bench.
# tests/test_review_cases.py writes the netlist and the louder deck into build/r1 before the run.
include = "signoff/driver.limits.toml"
name = "r1_near_threshold"

[library]
cells = ["driver"]
layout = ""
schematic = "build/r1/driver.spice"

[[bench]]
name = "pout"
deck = "build/r1/pout_r1.sp"
post = ".venv/bin/python benches/pout_post.py"
