sbcs_symmetric start-up after a short supply interruption
* The supply ramps from 0 to vdd in 10 us, the cell runs for 1 ms, the supply falls to the level vlow
* in tfall, stays there for toff and returns to vdd in 10 us. The load on iout is 1.0 V and follows
* the supply down to vlow where vlow is lower. With running=1 the supply and the load stand at vdd
* and 1.0 V from time 0, so that the operating point at time 0 is the running point and the fall
* starts from it. iout_before is the output current just before the fall, which shows a run whose
* operating point found the zero state.
* For a run by hand, from the project's root: ngspice -b tb/startup_return.spice
.param vdd=3.3 toff=100u vlow=0 tfall=1u running=0
.param vload_low={min(1.0, vlow)}
.include ../build/netlist/sbcs_symmetric.spice
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

xdut vdd vss iout vbp vbn sbcs_symmetric
vsupply vdd 0 pwl(0 {running * vdd} 10u {vdd} 1m {vdd} {1m + tfall} {vlow} {1m + tfall + toff} {vlow}
+ {1.01m + tfall + toff} {vdd})
vground vss 0 0
vload iout 0 pwl(0 {running * 1.0} 10u 1.0 1m 1.0 {1m + tfall} {vload_low} {1m + tfall + toff} {vload_low}
+ {1.01m + tfall + toff} 1.0)

* The start of the return, for the measures of the control block
vreturn treturn 0 {1m + tfall + toff}

* Gear integration, because trapezoidal rings on the current of the load source
.option method=gear

.control
* The operating point at time 0 (supply at 0 V, or at vdd with running=1) reads the start of the
* return, and the run goes on 4 ms and one step past it, so that the last measure falls inside it
op
let t_stop = v(treturn) + 4.01m
tran 2u $&t_stop 0 10u
let iout_na = i(vload) * 1e9
meas tran before_fall find iout_na at=0.999m
meas tran t_ret find v(treturn) at=0
let t_end = t_ret + 4m
meas tran return_end find iout_na at=$&t_end

* t90 is the last upward crossing of 90 % of the larger of the final current and 5 nA, counted
* from the start of the return. A window that ends below its level prints 4000 us.
let level = 0.9 * return_end
if return_end < 5
  let level = 4.5
end
let t90_return = 4000
if return_end >= level
  meas tran return_cross when iout_na=$&level rise=last from=$&t_ret to=$&t_end
  let t90_return = (return_cross - t_ret) * 1e6
end

echo "iout_before = $&before_fall"
echo "t90_return = $&t90_return"
echo "iout_end = $&return_end"
.endc
.end
