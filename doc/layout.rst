Layout of the symmetric reference
=================================

The layout is built from the design file, like the schematic. ``make layout`` runs
``layout/place.py``, which writes a Magic script of the distinct segments of the design, has Magic draw
each one with the kit's generator (``layout/devices.tcl``), and then places and wires the segments with
klayout.db into build/gds/sbcs_symmetric.gds. Nothing of the layout is committed but its sources.

Devices
-------

Each segment is one ``magic::gencell`` device with one finger, no guard ring of its own, metal1 on
source, drain and gate, and the gate contact on top. A series stack is a row of such segments side by
side, and metal1 straps join the drain of one segment to the source of the next, so the inner nodes of
a stack need no routing track.

Placement
---------

============ ===========================================================================
Row          Contents, left to right
============ ===========================================================================
PMOS         dummy, the mirror and output stacks (MP1 to MP4, MPO, in the order of the
             design file), dummy, the start-up pfets MS3, MS4, MS7 and MS9 (4 segments)
NMOS 1       dummy, MN3, MN4, dummy, MN8 (3 units), MN7 (2 units), dummy, MS16
NMOS 2       dummy, MN1 (12 segments), dummy, MS6, MS5, MS2, MS8, MS1, MS10, MS11,
             MS12 to MS14, dummy
NMOS 3       dummy, MN2 (8 segments), dummy, MS15 (4 segments), dummy
============ ===========================================================================

A dummy is a segment of its neighbour's size with gate, source and drain tied to its own rail, so that
LVS drops it. The PMOS row sits in one n-well inside an n+ ring tied to vdd. The NMOS rows sit inside a
p+ ring tied to vss, with a p+ tap strip between each two NMOS rows; the strips run across the ring
and share its implant, so that no device is more than 15 um from a substrate tap (Magic's rule
LU.2 failed with the ring alone in ``signoff run signoff/nutbias.toml --only drc`` of an earlier
build of this issue). Both rings are closed frames of tap with contacts, li1 and metal1 all round, and
layout/checks/guard_ring.py checks them (``make guard-check``). One thick-oxide (hvi) rectangle covers
every device.

The check also counts the gates (poly over diffusion) inside each ring against the design file, which
it takes as its second argument. The p+ ring must hold one gate for each segment instance of every
nfet, natives included, and the n+ ring one for each segment instance of every pfet. A gate whose poly
and diffusions all sit on one net is taken as a dummy and reported, but not compared with the design.
After ``make layout``, ``make guard-check`` printed 53 nmos gates in the p+ ring (44 segments and 9
dummies) and 22 pmos gates in the n+ ring (20 segments and 2 dummies). The dummies match the row plan
above, which tests/test_guard_ring.py checks on a fresh build.

Wiring
------

Each row has a gate channel above it and a source and drain channel below it, with one horizontal
metal2 track per net. Metal1 stubs run from the terminals to the tracks with a via1 at each crossing.
Nets that reach more than one channel are joined by vertical metal3 trunks with via2, to the right of
the rings. The vdd and vss tracks drop onto their rings. The five ports are labelled on metal2 in the
top cell.

Tracks within a channel and the trunks follow one net order per cell (``NET_ORDER`` in
``layout/place.py``), with nets that are not listed after it in alphabetical order. The order keeps
the start-up node su between vss and vbp and away from vbn. The hold of the start-up testbench pulls
vbn down by about 1 V, and each femtofarad from vbn to su kicks su below vss, which the start-up
branch must then recover from at its small running current. The start-up nfets sit at the right end
of the longest NMOS row, next to the trunks, so that su's tracks are short.

Wiring corners
--------------

The specification's corners ss_rc_high and ff_rc_low put slow devices with high wiring RC and
fast devices with low. signoff builds them by loading the kit's resistor and capacitor model files
of that corner next to the ss or ff transistor models. The extracted wiring resistors and
capacitors (Rw and Cw in the netlist that signoff extracts) keep their nominal values, and our cell
has no kit resistor or capacitor, so these two corners repeat ss and ff to every digit (startup_ramp
18.532 us at ss and at ss_rc_high, -40 C, 2.2 V). This stays open as a ``tool:`` row in
signoff/pending.

We stand in for them with the command bench startup_wiring (``python3 -m nutbias.wiring``). For
each run at an rc corner it copies signoff's extracted netlist with every R and C value scaled, and
runs tb/startup.spice with its includes replaced by signoff's header and the scaled copy. Its rows
startup_wiring_ramp, startup_wiring_release and startup_wiring_final hold the limits of the
start-up rows at the two rc corners, 2.2 and 3.3 V, and -40, 27 and 85 C. A corner whose name ends
in neither rc_high nor rc_low is an error for this bench.

The factors are read at each run from the kit's OpenRCX rule files that were calibrated against
Magic (``libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.magic``). These files hold six
layers, li1 and metal1 to metal5, and no poly. For each layer we take the capacitance of a lone
minimum-width wire over the substrate (coupling plus fringe in the last row of its OVER 0 table)
and its resistance (last row of RESOVER 0). The high factor is the greatest max/nom ratio over the
layers, the low factor the least min/nom ratio, for capacitance and resistance each:

=========== ================== =================
Corner      Capacitors         Resistors
=========== ================== =================
ss_rc_high  1.8605 (metal2)    1.3281 (li1)
ff_rc_low   0.8905 (metal5)    0.7241 (metal5)
=========== ================== =================

Note that the min file gives a lone wire 1.48 to 1.73 times the nominal capacitance on li1 to
metal4, so only metal5 yields a low capacitance factor under 1. We take the files as they are.

With both factors set to 1, the bench's functions reproduced signoff's startup figures at
ss_rc_high, -40 C, 2.2 V to every digit (18.532 us, 0.679 us, 8.52783 nA; a run by hand, not
committed). In the full ``signoff run signoff/nutbias.toml`` on branch wiring (commit f01ea20) all
three rows were met:

======================= =============================== ====================================
Row                     startup_wiring                  startup, same corners
======================= =============================== ====================================
ramp, greatest          11.86 us (ss_rc_high, -40 C,    18.532 us (ss_rc_high, -40 C, 2.2 V)
                        2.2 V)
release, greatest       0.716 us (ss_rc_high, 85 C,     0.708 us (ss_rc_high, 85 C, 2.2 V)
                        2.2 V)
final current           7.1646 to 10.150 nA             7.1640 to 10.151 nA
======================= =============================== ====================================

The capacitance does the work. At ss_rc_high, -40 C, 2.2 V the ramp time was 11.859 us with only
the capacitors scaled and 18.533 us with only the resistors scaled (runs by hand). At 27 C the extra
capacitance lengthens the ramp a little instead (7.74 to 8.01 us at 2.2 V).

What this first layout does not do
----------------------------------

The placement is a plain row plan, not the common-centroid arrangement that the tool-sized cell will
get. MN3 and MN4 sit side by side but are not interdigitated, and the mirror stacks are in design-file
order rather than around a centroid. Series segments do not share diffusion, gates are contacted on
one side only, the rails are not widened, and the ports are text labels without pin shapes. The tap
strips are not checked by the guard ring check, which checks the two rings only. Fill and antenna
rules are not checked. The router knows no local nets: the start-up node su runs through the
channels and the trunks like every other net. In the wired netlist that signoff extracted from
the present layout (the whole signoff run of the present design), su carries 71.0 fF of wiring
capacitance: 30.0 fF to vss, 22.7 fF to vbp, 9.7 fF to sa, 4.1 fF to vdd and 4.5 fF to nine other
nets. This slows the seed's climb on su, which the supply-edge sense does not need (First sizing of
the symmetric reference, section Start-up branch).

The cell measures 446.6 um by 88.2 um (39,402.2 um2) (``make layout``, and the area figure of
``signoff run signoff/nutbias.toml --only drc,lvs,pex`` on the build of the present design file).
