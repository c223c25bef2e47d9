sbcs_symmetric operating point: output and supply current
* For a run by hand, from the project's root: ngspice -b tb/dc.spice
.param vdd=3.3
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 {vdd}
vground vss 0 0
vload iout 0 1.0

.control
op
let iout_na = i(vload) * 1e9
let isupply_na = -i(vsupply) * 1e9
echo "iout = $&iout_na"
echo "isupply = $&isupply_na"
.endc
.end
