# Design file of the guard ring cases drawn by make_cases.py

[cell]
name = "guard_case"
ports = ["vdd", "vss", "out"]

[segment.n2l1]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 1.0

[segment.nat2l1]
model = "sky130_fd_pr__nfet_05v0_nvt"
w = 2.0
l = 1.0

[segment.p2l1]
model = "sky130_fd_pr__pfet_g5v0d10v5"
w = 2.0
l = 1.0

[[device]]
name = "MP1"
segment = "p2l1"
series = 1
units = 1
drain = "out"
gate = "bias"
source = "vdd"
body = "vdd"

[[device]]
name = "MN1"
segment = "n2l1"
series = 1
units = 1
drain = "bias"
gate = "bias"
source = "vss"
body = "vss"

[[device]]
name = "MN2"
segment = "nat2l1"
series = 1
units = 1
drain = "out"
gate = "vss"
source = "vss"
body = "vss"
