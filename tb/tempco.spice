sbcs_symmetric output current drift from -40 to 85 C
* For a run by hand, from the project's root: ngspice -b tb/tempco.spice
.param vdd=3.3
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 {vdd}
vground vss 0 0
vload iout 0 1.0

.control
dc temp -40 85 1
let iout_na = i(vload) * 1e9
meas dc i_greatest max iout_na
meas dc i_least min iout_na
meas dc i_room find iout_na at=27
* Spread of the whole sweep, relative to the current at 27 C
let drift = 100 * (i_greatest - i_least) / i_room
echo "drift = $&drift"
.endc
.end
