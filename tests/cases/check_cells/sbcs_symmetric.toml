# Test input: the drawn cell's design file as committed at 3563843, whose core (MN7 and MN8 one unit
# each) is the core of 9450d94, where tests/cases/check_cells/predictions.txt was written. The
# design file has since widened SCM2; tests/test_same_answers.py keeps this copy for the drawn cell
# and its doubled mirrors.
# Symmetric self-biased current reference, first sizing by hand (doc/sizing.rst)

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

[segment.p1l20]
model = "sky130_fd_pr__pfet_g5v0d10v5"
w = 1.0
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

# Start-up branch. Two native devices in series set the current of the diode
# MS3, which MS4 (two units) copies into su. MS5, the upper one, has its gate
# on su; MS6, the lower and much wider one, has its gate at vss. While the core
# runs, su sits within a few millivolts of vss and MS5 passes only its own small
# current at zero gate-source voltage. Once su rises, MS5 passes exponentially
# more, MS4 lifts su faster, and the current grows until MS6 limits it. su
# lifts the gate of MS1, which pulls vbp down and starts the core through MP1.
#
# su is pulled down by MS2 (gate on vbn) in series with MS8 (gate on sd), so
# the core holds the branch off only while vbn is up and a copy of the core
# current flows. MS7 copies the current of MP1 from vbp into sd and keeps MS8
# on while the core runs. A rise of vbp towards vdd (the supply coming back, or
# the core current stopping) couples through the gate capacitance MS12 onto sk;
# the diode MS13 takes that charge and MS14 copies it out of sd, so MS8 turns
# off and su is free to rise, whatever voltage vbn holds. MS15, a follower from
# vbn, brings sk back up after vbp falls, so that the next rise starts from the
# same level.
#
# A second sense catches a core whose current runs ahead of SCM1's gate g1, as
# after a short supply interruption, when g1 has lost its charge: MS9 copies
# the core current into sg and MS10 (gate on g1) pulls sg down once g1 has
# caught up. While g1 lags, sg rises and MS11 pulls vbp down as MS1 does.
#
# MS16, a gate capacitance from vdd onto sg, lifts sg while the supply rises, so
# that MS11 pulls vbp down from the first microseconds of every supply ramp,
# whatever charge sd, sk, vbn and g1 kept from before. sg then stays up until
# g1 has caught up with the core current that MS11 drives and MS10 pulls sg
# down, so that the pull ends with the core above its running current rather
# than at its first nanoamp.
#
# MS2 must win at every su while the core runs, or the branch can hold su part
# way up (First sizing of the symmetric reference, section Start-up branch). No
# branch device has a static path into vbp or vbn other than the drains of MS1
# and MS11 on vbp; every other branch terminal on vbp, vbn or g1 is a gate.
[[device]]
name = "MS1"
role = "start-up pull-down on vbp"
segment = "n2l2"
series = 1
units = 1
drain = "vbp"
gate = "su"
source = "vss"
body = "vss"

[[device]]
name = "MS2"
role = "start-up sense on vbn, pulls su down through MS8"
segment = "n2l0p5"
series = 1
units = 1
drain = "su"
gate = "vbn"
source = "sn"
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
segment = "nat10l4"
series = 1
units = 1
drain = "sm"
gate = "vss"
source = "vss"
body = "vss"

[[device]]
name = "MS7"
role = "start-up current sense, copy of the core current from vbp into sd"
segment = "p1l20"
series = 1
units = 1
drain = "sd"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MS8"
role = "start-up current sense, passes MS2's current while the copy holds sd up"
segment = "n2l0p5"
series = 1
units = 1
drain = "sn"
gate = "sd"
source = "vss"
body = "vss"

[[device]]
name = "MS9"
role = "start-up lag sense, copy of the core current from vbp into sg"
segment = "p1l20"
series = 4
units = 1
drain = "sg"
gate = "vbp"
source = "vdd"
body = "vdd"

[[device]]
name = "MS10"
role = "start-up lag sense, pulls sg down once g1 has caught up with the core current"
segment = "n1l20"
series = 1
units = 1
drain = "sg"
gate = "g1"
source = "vss"
body = "vss"

[[device]]
name = "MS11"
role = "start-up pull-down on vbp while g1 lags the core current"
segment = "n2l2"
series = 1
units = 1
drain = "vbp"
gate = "sg"
source = "vss"
body = "vss"

[[device]]
name = "MS12"
role = "start-up edge sense, gate capacitance from vbp onto sk"
segment = "n8l20"
series = 1
units = 1
drain = "sk"
gate = "vbp"
source = "sk"
body = "vss"

[[device]]
name = "MS13"
role = "start-up edge sense, diode that takes the charge of sk"
segment = "n2l2"
series = 1
units = 1
drain = "sk"
gate = "sk"
source = "vss"
body = "vss"

[[device]]
name = "MS14"
role = "start-up edge sense, copies the diode current of sk out of sd"
segment = "n2l2"
series = 1
units = 1
drain = "sd"
gate = "sk"
source = "vss"
body = "vss"

[[device]]
name = "MS15"
role = "start-up edge sense, follower from vbn that restores sk after vbp falls"
segment = "n1l20"
series = 4
units = 1
drain = "vdd"
gate = "vbn"
source = "sk"
body = "vss"

[[device]]
name = "MS16"
role = "start-up supply-edge sense, gate capacitance from vdd onto sg"
segment = "n1l20"
series = 1
units = 1
drain = "sg"
gate = "vdd"
source = "sg"
body = "vss"
