# Test input: an earlier design/sbcs_symmetric.toml, whose start-up branch was MS1 to MS6, without that branch, for the budget's vbp limit

[cell]
name = "sbcs_symmetric"
topology = "symmetric"
ports = ["vdd", "vss", "iout", "vbp", "vbn"]

[target]
core_current = 5e-9
output_gain = 2
alpha = 4.0
if1 = 17.6
if7 = 1.16

# Distinct device segments. Every device is built from one of these, as a series
# stack of equal segments (series) and, where needed, parallel copies of that
# stack (units). The kit models stop at L = 20.2 um, so no segment is longer.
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

[segment.n6p3l20]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 6.3
l = 20.0

[segment.p2l2]
model = "sky130_fd_pr__pfet_g5v0d10v5"
w = 2.0
l = 2.0

[segment.n2l2]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 2.0

[segment.n2l0p5]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 2.0
l = 0.5

[segment.nat1l20]
model = "sky130_fd_pr__nfet_05v0_nvt"
w = 1.0
l = 20.0

[segment.nat10l4]
model = "sky130_fd_pr__nfet_05v0_nvt"
w = 10.0
l = 4.0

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
name = "MP4"
role = "core mirror into MN8"
segment = "p8l20"
series = 2
units = 1
drain = "g2"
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

# Level-shift pair
[[device]]
name = "MN3"
role = "level shift, source at X"
segment = "n8l20"
series = 2
units = 1
drain = "vbp"
gate = "vbn"
source = "x"
body = "vss"

[[device]]
name = "MN4"
role = "level shift, diode-connected, source at Y"
segment = "n8l20"
series = 2
units = 1
drain = "vbn"
gate = "vbn"
source = "y"
body = "vss"

# SCM1, moderate inversion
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

# SCM2, weak inversion
[[device]]
name = "MN7"
role = "SCM2 triode device"
segment = "n1l20"
series = 1
units = 1
drain = "y"
gate = "g2"
source = "vss"
body = "vss"

[[device]]
name = "MN8"
role = "SCM2 saturated device, diode-connected"
segment = "n6p3l20"
series = 1
units = 1
drain = "g2"
gate = "g2"
source = "y"
body = "vss"
