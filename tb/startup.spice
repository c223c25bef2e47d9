sbcs_symmetric start-up: supply ramp, then release of a held zero state
* For a run by hand, from the project's root: ngspice -b tb/startup.spice
.param vdd=3.3
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
vload iout 0 pwl(0 0 10u 1.0)

* Hold switches of this bench only: vbp to vdd and vbn to vss from 4 to 5 ms
.model hold_switch sw vt=0.5 vh=0.1 ron=1k roff=1e16
shold_p vbp vdd hold 0 hold_switch
shold_n vbn vss hold 0 hold_switch
vhold hold 0 pwl(0 0 4m 0 4.001m 1 5m 1 5.001m 0)

* Gear integration, because trapezoidal rings on the current of the load source
.option method=gear

.control
tran 2u 9m 0 10u
let iout_na = i(vload) * 1e9

* Final currents, 4 ms after each event
meas tran ramp_end find iout_na at=4m
meas tran release_end find iout_na at=9m

* t90 is the last upward crossing of 90 % of the larger of the final current and 5 nA.
* A window that ends below its level prints 4000 us instead of a failed measure.
let level = 0.9 * ramp_end
if ramp_end < 5
  let level = 4.5
end
let t90_ramp = 4000
if ramp_end >= level
  meas tran ramp_cross when iout_na=$&level rise=last from=0 to=4m
  let t90_ramp = ramp_cross * 1e6
end

let level = 0.9 * release_end
if release_end < 5
  let level = 4.5
end
let t90_release = 4000
if release_end >= level
  meas tran release_cross when iout_na=$&level rise=last from=5m to=9m
  let t90_release = (release_cross - 5m) * 1e6
end

echo "t90_ramp = $&t90_ramp"
echo "t90_release = $&t90_release"
echo "iout_end = $&ramp_end"
echo "iout_end = $&release_end"
.endc
.end
