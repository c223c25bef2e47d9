Testbenches of the symmetric reference
======================================

Every binding row of the symmetric cell is judged by ``signoff`` on one of six plain ngspice decks
in tb/. Each deck instantiates ``sbcs_symmetric`` by name, feeds it from ``{vdd}`` and prints its
figures as ``name = number``. signoff replaces the deck's model and netlist lines with its own corner
header and the netlist that Magic extracts from the layout, so a deck runs by hand on the schematic
netlist (``ngspice -b tb/NAME.spice`` from the project's root, after ``make``) and under signoff on the extracted
cell without a change. The load is a voltage source of 1.0 V on ``iout``, inside the range of 0.5 V to
vdd minus 0.4 V that the cell is specified for.

============== ===================== ================================================================
Bench          Prints                Method
============== ===================== ================================================================
dc             ``iout``,             operating point at ``{vdd}``, both currents in nA and positive
               ``isupply``
line           ``regulation``        DC sweep of the supply from 2.2 to 3.6 V in 0.1 V steps,
                                     100 abs(I(3.6) - I(2.2)) / (1.4 I(3.3)) in %/V
lowvdd         ``slope``, ``iout``   DC sweep of three points, ``{vdd}`` and 50 mV either side,
                                     100 abs(I(+50 mV) - I(-50 mV)) / (0.1 V x I(vdd)) in %/V, and the
                                     current at ``{vdd}`` in nA
startup        ``t90_ramp``,         transient of 9 ms with Gear integration, described below
               ``t90_release``,
               ``iout_end`` (twice)
tempco         ``drift``             DC sweep of the temperature from -40 to 85 C in 1 K steps,
                                     100 (greatest minus least current) / I(27 C) in %
startup_return ``t90_return``,       transient through a short supply interruption, described below
               ``iout_end``,
               ``iout_before``
============== ===================== ================================================================

The line and lowvdd benches check that their sweep holds the points they read (2.2, 3.3 and
3.6 V, or three points around ``{vdd}``) and print no figure otherwise, so a changed sweep fails the
row as a missing figure instead of reading the wrong point. The slope is taken as a magnitude, as the
line regulation is, so a negative slope cannot pass a lone maximum by its sign.

Start-up bench
--------------

The supply ramps from 0 to ``{vdd}`` in 10 us, and the load ramps with it from 0 to 1.0 V, so that
``iout`` is never forced above a supply that is still low (a load held at 1.0 V from the start
forward-biases the drain junctions of the output mirror by 3 mA at t = 0). At 4 ms two switches of
the bench hold ``vbp`` at vdd and ``vbn`` at vss through 1 kohm for 1 ms, and at 5 ms they let go.
The switches are ideal elements of the bench only, never of the cell.

Each time is counted from its event (the start of the ramp, or the release at 5 ms) to the last
upward crossing, within 4 ms of the event, of 90 % of the larger of the final current and 5 nA. The
final current is the current 4 ms after the event. A window that ends below its level prints 4000 us
instead of leaving a failed measure, so a cell that rests at zero fails its row rather than voiding
the run. This is the rule of ``nutbias/startup.py`` and of the design review (cases 2 and 13).

``iout_end`` is printed twice, once 4 ms after the ramp and once 4 ms after the release. signoff
judges every value printed under a name, so both final currents are held to the startup_final row
(5 to 20 nA). The deck uses Gear integration because the trapezoidal rule rang on the current of the
load source after the release, with alternate time points at 7.2 and 11.7 nA in a run of the
schematic at tt, 27 C.

While the hold is on, the start-up branch is on (su up), and MS1 pulls ``vbp`` down against the
1 kohm switch. When the switches let go, MS1 pulls ``vbp`` down at once, and the core is running
within a few microseconds. The release takes at most 2.8 us (fs, -40 C, 2.2 V, in the runs of the
results below), and the longest times are those after the ramp, at -40 C and 2.2 V.

Supply interruption bench
-------------------------

``tb/startup_return.spice`` ramps the supply from 0 to ``{vdd}`` in 10 us and lets the cell run for
1 ms. The supply then falls to the level ``vlow`` (0 V by default) in ``tfall`` (1 us by default),
stays there for ``toff``, and returns to ``{vdd}`` in 10 us. The load on ``iout`` follows the supply:
1.0 V while it is up, and ``vlow`` during the interruption where ``vlow`` is under 1.0 V, with the
same ramps. With ``running=1`` the supply and the load stand at ``{vdd}`` and 1.0 V from time 0
instead, so that the operating point at time 0 is the running point and the fall starts from it, as
on a chip that has run for a while; the deck then prints ``iout_before``, the output current just
before the fall, which shows a run whose operating point found the zero state. Nine rows run it at
every corner and at -40, 27 and 85 C, each t90 row bound with a row on its final current (5 to
20 nA):

======================= ======= ============== ========= ===================== ==================================
Row                     Supply  Level          Fall      ``toff``              Final-current row
======================= ======= ============== ========= ===================== ==================================
startup_return          3.3 V   0 V            1 us      10 us, 100 us, 1 ms,  startup_return_final
                                                         10 ms
startup_return_2v2      2.2 V   0 V            100 us    300 us, 1 ms          startup_return_2v2_final
startup_return_dip      3.3 V   0.5 V          1 us      1 ms, 3 ms            startup_return_dip_final
startup_return_dip_2v2  2.2 V   0.8 V, from    1 us      1.2 ms, 1.5 ms        startup_return_dip_2v2_final, and
                                the running                                    startup_return_dip_2v2_before on
                                point                                          ``iout_before`` (5 to 20 nA)
======================= ======= ============== ========= ===================== ==================================

Each t90 row's limit is 1000 us, so that the cell returns with charge left on its nodes as well as
nearly discharged, and from a supply that only dips. ``t90_return`` is counted from the start of the
return by the rule of the startup bench (the last upward crossing within 4 ms of 90 % of the larger
of the final current and 5 nA; 4000 us when the level is never reached), and ``iout_end`` is the
current 4 ms after the start of the return. An operating point at time 0 reads the time of the
return from a source of the deck, and the run ends 10 us after the last measure.

Checks of the measures
----------------------

tests/test_benches.py runs each deck, with its model and netlist lines taken out as signoff does,
on stand-in cells whose output current is a closed-form function of the supply, the temperature or
the time, and compares the figures with hand calculations: the line regulation and the slope of a
linear cell (also one that falls with the supply), the drift of a linear and of a parabolic cell,
the t90 of a single rise, the last rise of case 13 against ``nutbias.startup.measure`` on the same
points, a cell that rests under the level after the release (4000 us), unequal final currents in
both orders, and a line sweep that misses its points (no figure). For the supply interruption bench,
cells whose output follows the supply or the load voltage give a t90 set by the 10 us return ramp
(9 us from 0 V, 8.82 us from a supply at 0.5 V, 8 us from a load at 0.5 V), which a return counted
from the wrong end of the fall would miss by about 100 us, a cell that kicks through the level,
falls and rises again reads its last rise (986.5 us), and a cell that returns to 4 nA only reads
4000 us. A cell whose output follows the supply through 2 ms of RC reads ``iout_before`` 3.917 nA
after the ramp from 0 V and 10 nA with ``running=1``, and one that rests at zero until 1.1 ms after
the return reads 0 before the fall and 1099.9 us. Outputs that step from 10 nA to 0 half a
microsecond either side of the reading point at 0.999 ms read 0 and 10 nA.

Results after extraction
------------------------

The figures below come from the whole ``signoff run signoff/nutbias.toml`` of the present design,
on the extracted netlist with wire resistance and capacitance, at the seven corners of the
specification and at -40, 27 and 85 C. Its spec/table.md and spec/values.csv were read
(ss_rc_high and ff_rc_low repeat ss and ff, see below). The supply interruption rows ran every
supply, level, fall and off time of their deck, and the mismatch row its 40 fixed-seed samples at
tt, ss and ff.

============================= ========== ============================ ================================
Row                           Limit      Worst                        Status
============================= ========== ============================ ================================
output_current                5 to 20 nA 9.46 nA (sf, -40 C),         met
                                         14.17 nA (fs, 27 C)
supply_current                60 nA      54.62 nA (sf, 85 C)          met
line_regulation               10 %/V     7.09 %/V (tt, 27 C)          met
regulation_2v2                10 %/V     10.45 %/V (sf, -40 C)        missed at 1 of 21 points
output_current_2v2            5 to 20 nA 8.53 nA (sf, -40 C)          met
startup_ramp                  1000 us    9.74 us (fs, -40 C, 2.2 V)   met
startup_release               1000 us    2.45 us (fs, -40 C, 2.2 V)   met
startup_final                 5 to 20 nA 8.54 nA (sf, -40 C, 2.2 V)   met
startup_return                1000 us    6.55 us (fs, -40 C, 10 ms    met at all 84 points
                                         off)
startup_return_final          5 to 20 nA 9.48 nA (sf, -40 C)          met at all 84 points
startup_return_2v2            1000 us    9.50 us (fs, -40 C, 1 ms     met at all 42 points
                                         off)
startup_return_2v2_final      5 to 20 nA 8.54 nA (sf, -40 C)          met at all 42 points
startup_return_dip            1000 us    6.04 us (fs, -40 C, 3 ms)    met at all 42 points
startup_return_dip_final      5 to 20 nA 9.48 nA (sf, -40 C)          met at all 42 points
startup_return_dip_2v2        1000 us    10.52 us (ss, -40 C, 1.2     met at all 42 points
                                         ms)
startup_return_dip_2v2_final  5 to 20 nA 8.54 nA (sf, -40 C)          met at all 42 points
startup_return_dip_2v2_before 5 to 20 nA 8.53 nA (sf, -40 C)          met at all 42 points
mismatch                      0.06       0.0380 (ff, -40 C), worst    met at tt, ss and ff at all three
                                         of tt, ss and ff             temperatures
line_regulation_corners       10 %/V     8.81 %/V (sf, -40 C)         met, stretch
temperature_drift             none       6.69 % (tt), 11.22 % (sf)    measured, stretch
============================= ========== ============================ ================================

The time to return after a supply interruption depends on how far the supply fell, because the
supply-edge sense of the start-up branch lifts sg by a share of the supply's rise (First sizing of
the symmetric reference, section Start-up branch). Every point of the supply interruption rows above
returns within 10.52 us. At ss and -40 C a 2.2 V supply that dips from its running point for 1.2 ms
returns within 11.5 us from dips to 0.6 to 0.9 V, and within 2.7 us from a dip to 1.2 V. From dips
to 0.95 to 1.1 V it takes 98.6 to 305.8 us, and up to 334.9 us over every corner at -40 C after 3 ms
at 1.0 V (``signoff sim`` runs of the startup_return bench on the present design, outside the
rows).

With the testbench's load of 1.0 V, the slope at 2.2 V exceeds 10 %/V at sf and -40 C only
(10.45 %/V; ff at -40 C gives 9.96 %/V). The cell is specified for loads up to vdd minus 0.4 V, and
at the top of that range, a load of 1.8 V on a 2.2 V supply, the slope exceeds 10 %/V at tt, ss and
ff at -40 C as well.
It stays in signoff/pending until the tool sizes the cell against the line budget.
The corners ss_rc_high and ff_rc_low repeat ss and ff to every digit, in the transient too,
because signoff swaps only the kit's resistor and capacitor models for them and leaves the extracted
wiring as it is (see signoff/pending, row wiring_corners).
