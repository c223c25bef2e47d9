* ACM parameter sweep of each segment geometry, tt corner, 27 C
* Saturated devices with source and body at ground and the gate swept. The
* drain currents go to acm_tt_nfet.txt and acm_tt_pfet.txt in $OUTDIR, and
* nutbias.extract fits n, VT0 and I_S to each column.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27

vgn gn 0 0
vn8l20 dn8 0 2.0
vn1l20 dn1 0 2.0
vn6p3l20 dn6 0 2.0
xn8l20 dn8 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20
xn1l20 dn1 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20
xn6p3l20 dn6 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=6.3 l=20

vgp gp 0 0
vp8l20 dp8 0 -2.0
vp2l2 dp2 0 -2.0
xp8l20 dp8 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20
xp2l2 dp2 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2

.control
set wr_singlescale
set wr_vecnames
dc vgn 0 2.0 0.005
wrdata $OUTDIR/acm_tt_nfet.txt i(vn8l20) i(vn1l20) i(vn6p3l20)
dc vgp 0 -2.0 -0.005
wrdata $OUTDIR/acm_tt_pfet.txt i(vp8l20) i(vp2l2)
.endc
.end
