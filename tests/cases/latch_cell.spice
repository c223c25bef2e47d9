* Resistor stand-in for sbcs_symmetric's start-up branch: MS2 is 1 Mohm from su to vss, and each of
* the two MS4 units 8 Mohm from vdd to su; iout = 1 nA per volt on vbp
.subckt sbcs_symmetric vdd vss iout vbp vbn
r1 vdd vbp 1g
r2 vbp vss 1g
r3 vdd vbn 1g
r4 vbn vss 1g
gout vss iout vbp vss 1n
XMS1 vbp su vss vss stand_in_nfet_1g
XMS2 su vbn vss vss stand_in_nfet_1meg
XMS3 sa sa vdd vdd stand_in_pfet_8meg
XMS4_U1 su sa vdd vdd stand_in_pfet_8meg
XMS4_U2 su sa vdd vdd stand_in_pfet_8meg
.ends

.subckt stand_in_nfet_1g d g s b
rchannel d s 1g
.ends

.subckt stand_in_nfet_1meg d g s b
rchannel d s 1meg
.ends

.subckt stand_in_pfet_8meg d g s b
rchannel d s 8meg
.ends
