* SCM1, MN3 and MP1 of sbcs_symmetric as signoff hands them to a command bench
.subckt sbcs_symmetric vdd vss iout vbp vbn
XMP1_S1 vbp vbp mp1_n1 vdd sky130_fd_pr__pfet_g5v0d10v5 l=20 w=8 nf=1 m=1
XMP1_S2 mp1_n1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=20 w=8 nf=1 m=1
XMN3_S1 vbp vbn mn3_n1 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=8 nf=1 m=1
XMN3_S2 mn3_n1 vbn x vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=8 nf=1 m=1
XMN1_S1 x g1 mn1_n1 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S2 mn1_n1 g1 mn1_n2 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S3 mn1_n2 g1 mn1_n3 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S4 mn1_n3 g1 mn1_n4 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S5 mn1_n4 g1 mn1_n5 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S6 mn1_n5 g1 mn1_n6 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S7 mn1_n6 g1 mn1_n7 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S8 mn1_n7 g1 mn1_n8 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S9 mn1_n8 g1 mn1_n9 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S10 mn1_n9 g1 mn1_n10 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S11 mn1_n10 g1 mn1_n11 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN1_S12 mn1_n11 g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S1 g1 g1 mn2_n1 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S2 mn2_n1 g1 mn2_n2 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S3 mn2_n2 g1 mn2_n3 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S4 mn2_n3 g1 mn2_n4 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S5 mn2_n4 g1 mn2_n5 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S6 mn2_n5 g1 mn2_n6 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S7 mn2_n6 g1 mn2_n7 vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN2_S8 mn2_n7 g1 x vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
XMN10 vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 l=20 w=1 nf=1 m=1
.ends
