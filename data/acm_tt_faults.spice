* ACM parameter sweep of the half-width MN1 segment of the fault half_scm_width, tt corner, 27 C
* Saturated device with source and body at ground and the gate swept, as in the
* core devices' deck, which is left as it is so that its table does not move.
* The drain current goes to acm_tt_faults_nfet.txt in $OUTDIR, and
* nutbias.extract fits n, VT0 and I_S to it.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.option temp=27

vgn gn 0 0
vn0p5l20 dn05 0 2.0
xn0p5l20 dn05 gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20

.control
set wr_singlescale
set wr_vecnames
dc vgn 0 2.0 0.005
wrdata $OUTDIR/acm_tt_faults_nfet.txt i(vn0p5l20)
.endc
.end
