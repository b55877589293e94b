goose brown-out response to 20 mV of vdd overdrive beyond each trip

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice
.include ../spice/goose_ctrl.spice

.option method=gear

* the trips differ by corner, so a first run finds them on a slow ramp
* and a second run steps vdd 20 mV either side of each one
.param trip_fall=2.86 trip_rise=2.92 overdrive=0.02 search=1

* search: 0.5 mV/us across 2.92 to 2.80 V and 2.86 to 2.98 V
* steps: 20 mV above the falling trip, 10 ns edge to 20 mV below it, then the same
* around the rising trip from below
Vvdd vdd 0 pwl(0 {vdd} 5u {vdd}
+ {search ? 12u : 6u} {search ? 2.92 : trip_fall + overdrive}
+ {search ? 252u : 10u} {search ? 2.80 : trip_fall + overdrive}
+ {search ? 253u : 10.01u} {search ? 2.86 : trip_fall - overdrive}
+ {search ? 493u : 14u} {search ? 2.98 : trip_fall - overdrive}
+ {search ? 494u : 15u} {search ? 2.98 : trip_rise - overdrive}
+ {search ? 495u : 19u} {search ? 2.98 : trip_rise - overdrive}
+ {search ? 496u : 19.01u} {search ? 2.98 : trip_rise + overdrive}
+ {search ? 497u : 23u} {search ? 2.98 : trip_rise + overdrive})
Vvddl vddl 0 {vddl}

* inputs
* pd is high at time 0, so the operating point is the power-down state, and falls at 1 us
Vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_source pd 1k
Vref ref_source 0 1.2
Rref ref_source vref 10k

Xbias pd ib vdd 0 goose_bias
Xbod vref ib pd bod_ok vdd 0 goose_bod
Xctrl bod_ok pd ok ready vddl vdd 0 goose_ctrl

Ehalf half 0 vdd 0 0.5

.control
save v(vdd) v(bod_ok) v(half)

* trips
tran 20n 494u 0 100n
meas tran trip_fall_v find v(vdd) when v(bod_ok)=v(half) fall=1
meas tran trip_rise_v find v(vdd) when v(bod_ok)=v(half) rise=last
print trip_fall_v trip_rise_v

* steps, timed from the middle of each 10 ns edge
alterparam search = 0
alterparam trip_fall = $&trip_fall_v
alterparam trip_rise = $&trip_rise_v
reset
tran 0.5n 23u 0 2n
meas tran falls_at when v(bod_ok)=v(half) fall=1 from=10u
meas tran rises_at when v(bod_ok)=v(half) rise=1 from=19u
let response_fall_ns = (falls_at - 10.005e-6) * 1e9
let response_rise_ns = (rises_at - 19.005e-6) * 1e9
print response_fall_ns response_rise_ns
.endc

.end
