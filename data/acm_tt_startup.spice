* ACM parameter sweep of the start-up branch's nfet segments, tt corner, 27 C
* Saturated devices with source and body at ground and the gate swept, as in
* the core devices' deck. The drain currents go to acm_tt_startup_nfet.txt in
* $OUTDIR, and nutbias.extract fits n, VT0 and I_S to each column. The native
* devices MS5 and MS6 are not in this deck: while the core runs they sit at or
* near zero gate-source voltage, where a fit that starts at 0 V has no
* weak-inversion points.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27

vgn gn 0 0
vn2l0p5 dn205 0 2.0
vn2l2 dn22 0 2.0
xn2l0p5 dn205 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
xn2l2 dn22 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2

.control
set wr_singlescale
set wr_vecnames
dc vgn 0 2.0 0.005
wrdata $OUTDIR/acm_tt_startup_nfet.txt i(vn2l2) i(vn2l0p5)
.endc
.end
