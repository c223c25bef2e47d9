* stand-in for signoff's header: square-law devices under the kit's names, no body effect, 27 C
.temp 27
.param vdd=3.3
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b l=1 w=1
m1 d g s b nsquare w={w*1e-6} l={l*1e-6}
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b l=1 w=1
m1 d g s b psquare w={w*1e-6} l={l*1e-6}
.ends
.model nsquare nmos level=1 vto=0.8 kp=100u gamma=0 lambda=0
.model psquare pmos level=1 vto=-0.9 kp=40u gamma=0 lambda=0
