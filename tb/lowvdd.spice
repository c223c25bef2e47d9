sbcs_symmetric local line sensitivity and output current at {vdd}
* For a run by hand, from the project's root: ngspice -b tb/lowvdd.spice
.param vdd=2.2
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 {vdd}
vground vss 0 0
vload iout 0 1.0

.control
let supply = @vsupply[dc]
let low = supply - 0.05
let high = supply + 0.06
dc vsupply $&low $&high 0.05
let iout_na = i(vload) * 1e9

* Three points, 50 mV apart, around the supply. No figure is printed otherwise.
let swept = v(vdd)
if length(swept) = 3
  let slope = 100 * abs(iout_na[2] - iout_na[0]) / ((swept[2] - swept[0]) * iout_na[1])
  let iout = iout_na[1]
  echo "slope = $&slope"
  echo "iout = $&iout"
else
  echo "lowvdd: the sweep does not hold three points"
end
.endc
.end
