# The first regenerative start-up branch, which latched: design/sbcs_symmetric.toml with MS6 10 um by
# 2 um, MS2 2 um by 2 um and MS1 0.42 um by 2 um (First sizing of the symmetric reference, section
# Start-up branch)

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

[segment.n0p42l2]
model = "sky130_fd_pr__nfet_g5v0d10v5"
w = 0.42
l = 2.0

[segment.nat10l2]
model = "sky130_fd_pr__nfet_05v0_nvt"
w = 10.0
l = 2.0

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

# Start-up branch. Two native devices in series set the current of the diode
# MS3, which MS4 (two units) copies into su. MS5, the upper one, has its gate
# on su; MS6, the lower and much wider one, has its gate at vss. While the core
# runs, su sits within a few millivolts of vss and MS5 passes only its own small
# current at zero gate-source voltage. While the core is off, vbn is near vss,
# MS2 is off, and su rises: MS5 then passes exponentially more, MS4 lifts su
# faster, and the current grows until MS6 limits it. su lifts the gate of MS1,
# which pulls vbp down and starts the core through MP1. Once vbn reaches its
# running value, MS2 sinks far more than MS4 gives, su falls to vss and MS1 is
# off. MS2 must win at every su, or the branch can hold su part way up while
# the core runs (First sizing of the symmetric reference, section Start-up
# branch). No branch device has a static path into vbn (MS2 sees it only at
# its gate), and the current left in MS1 from vbp is its off leakage.
[[device]]
name = "MS1"
role = "start-up pull-down on vbp"
segment = "n0p42l2"
series = 1
units = 1
drain = "vbp"
gate = "su"
source = "vss"
body = "vss"

[[device]]
name = "MS2"
role = "start-up sense on vbn, pulls su down"
segment = "n2l2"
series = 1
units = 1
drain = "su"
gate = "vbn"
source = "vss"
body = "vss"

[[device]]
name = "MS3"
role = "start-up bias diode"
segment = "p2l2"
series = 1
units = 1
drain = "sa"
gate = "sa"
source = "vdd"
body = "vdd"

[[device]]
name = "MS4"
role = "start-up pull-up on su, twice the diode current"
segment = "p2l2"
series = 1
units = 2
drain = "su"
gate = "sa"
source = "vdd"
body = "vdd"

[[device]]
name = "MS5"
role = "start-up seed, native device with its gate on su"
segment = "nat1l20"
series = 1
units = 1
drain = "sa"
gate = "su"
source = "sm"
body = "vss"

[[device]]
name = "MS6"
role = "start-up current limit, native device at zero gate-source voltage"
segment = "nat10l2"
series = 1
units = 1
drain = "sm"
gate = "vss"
source = "vss"
body = "vss"
