# Bad design case: a segment just past the 20.2 um model limit
[cell]
name = "minimal"
ports = ["d", "g", "s"]

[segment.n1l20]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 1.0
l = 20.21

[segment.p2l2]
model = "sky130_fd_pr__pfet_g5v0d10v5"
w = 2
l = 2

[[device]]
name = "MA"
segment = "n1l20"
series = 3
units = 2
drain = "d"
gate = "g"
source = "s"
body = "s"

[[device]]
name = "MB"
segment = "p2l2"
series = 1
units = 1
drain = "s"
gate = "g"
source = "d"
body = "d"
