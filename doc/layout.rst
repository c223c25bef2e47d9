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
             design file), dummy, the start-up pfets MS3 and MS4
NMOS 1       dummy, MN3, MN4, dummy, MN8, dummy
NMOS 2       dummy, MN1 (12 segments), dummy, MS6, MS5, MS2, MS1, dummy
NMOS 3       dummy, MN2 (8 segments), MN7, dummy
============ ===========================================================================

A dummy is a segment of its neighbour's size with gate, source and drain tied to its own rail, so that
LVS drops it. The PMOS row sits in one n-well inside an n+ ring tied to vdd. The NMOS rows sit inside a
p+ ring tied to vss, with a p+ tap strip between each two NMOS rows; the strips run across the ring
and share its implant, so that no device is more than 15 um from a substrate tap (Magic's rule
LU.2 failed with the ring alone in ``signoff run signoff/nutbias.toml --only drc`` of an earlier
build of this issue). Both rings are closed frames of tap with contacts, li1 and metal1 all round, and
layout/checks/guard_ring.py checks them (``make guard-check``). One thick-oxide (hvi) rectangle covers
every device.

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

What this first layout does not do
----------------------------------

The placement is a plain row plan, not the common-centroid arrangement that the tool-sized cell will
get. MN3 and MN4 sit side by side but are not interdigitated, and the mirror stacks are in design-file
order rather than around a centroid. Series segments do not share diffusion, gates are contacted on
one side only, the rails are not widened, and the ports are text labels without pin shapes. The tap
strips are not checked by the guard ring check, which checks the two rings only. Fill and antenna
rules are not checked. The router knows no local nets: the start-up node su runs through the
channels and the trunks like every other net. In the netlist that ``signoff extract
signoff/nutbias.toml sbcs_symmetric`` wrote from the final layout, it carries
34 fF of wiring capacitance, 17.3 fF of it to vss, 8.2 fF to vbp and 0.5 fF to vbn (in the first
layout of this issue, with alphabetical order and the start-up nfets in the bottom row, it was
43 fF, 10.3 fF of it to vbn; First sizing of the symmetric reference, section Start-up branch).

The cell measured 359.7 um by 78.6 um (28,288 um2) in the final build of this issue (``make layout``,
and the area figure of the full signoff run).
