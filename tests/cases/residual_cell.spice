* Resistor stand-in for sbcs_symmetric: iout = 1 nS * v(vbp), and MS1 and MS2 leak through resistors
.subckt sbcs_symmetric vdd vss iout vbp vbn
r1 vdd vbp 1g
r2 vbp vss 1g
r3 vdd vbn 1g
r4 vbn vss 1g
gout vss iout vbp vss 1n
XMS1 vbp su vss vss leaky_nfet
XMS2 su vbn vss vss leaky_nfet
.ends

.subckt leaky_nfet d g s b
rchannel d s 100g
rgate g s 200g
.ends
