# test input: simple cell, K = S3/S4 = 8 with SCM1 of the symmetric cell and no start-up branch

[cell]
name = "sbcs_simple"
topology = "simple"
ports = ["vdd", "vss", "iout", "vbp", "vbn"]

[segment.p8l20]
model = "sky130_fd_pr__pfet_g5v0d10v5"
w = 8.0
l = 20.0

[segment.n8l20]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 8.0
l = 20.0

[segment.n1l20]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 1.0
l = 20.0

# Core mirror and output
[[device]]
name = "MP1"
role = "core mirror, diode-connected"
segment = "p8l20"
series = 2
units = 1
drain = "vbp"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MP2"
role = "core mirror into MN4"
segment = "p8l20"
series = 2
units = 1
drain = "vbn"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MP3"
role = "core mirror into MN2"
segment = "p8l20"
series = 2
units = 1
drain = "g1"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MPO"
role = "output mirror, gain 2"
segment = "p8l20"
series = 2
units = 2
drain = "iout"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MN3"
role = "level shift, K = 8 times MN4, source at X"
segment = "n8l20"
series = 1
units = 8
drain = "vbp"
gate = "vbn"
source = "x"
body = "vss"

[[device]]
name = "MN4"
role = "level shift, diode-connected, source at vss"
segment = "n8l20"
series = 1
units = 1
drain = "vbn"
gate = "vbn"
source = "vss"
body = "vss"

[[device]]
name = "MN1"
role = "SCM1 triode device"
segment = "n1l20"
series = 12
units = 1
drain = "x"
gate = "g1"
source = "vss"
body = "vss"

[[device]]
name = "MN2"
role = "SCM1 saturated device, diode-connected"
segment = "n1l20"
series = 8
units = 1
drain = "g1"
gate = "g1"
source = "x"
body = "vss"
