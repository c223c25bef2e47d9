sbcs_symmetric line regulation from 2.2 to 3.6 V
* For a run by hand, from the project's root: ngspice -b tb/line.spice
.param vdd=3.3
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 {vdd}
vground vss 0 0
vload iout 0 1.0

.control
dc vsupply 2.2 3.6 0.1
let iout_na = i(vload) * 1e9

* Points 0, 11 and 14 of the sweep are 2.2, 3.3 and 3.6 V. No figure is printed if they are not.
let supply = v(vdd)
let error = abs(supply[0] - 2.2) + abs(supply[11] - 3.3) + abs(supply[14] - 3.6)
if error < 1e-6
  let regulation = 100 * abs(iout_na[14] - iout_na[0]) / (1.4 * iout_na[11])
  echo "regulation = $&regulation"
else
  echo "line: the sweep does not hold 2.2, 3.3 and 3.6 V"
end
.endc
.end
