goose brown-out trips on a slow vdd ramp

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice
.include ../spice/goose_ctrl.spice

.option method=gear

* supply: down through the falling trip, then up through the rising trip
* 1 mV/us across 2.95 to 2.80 V and 2.85 to 3.00 V, where the trips lie. each trip then reads
* under 0.5 mV outward of its value on a four times slower ramp.
Vvdd vdd 0 pwl(0 {vdd} 5u {vdd} 12u 2.95 162u 2.80 163u 2.85 313u 3.00)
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

.save v(vdd) v(bod_ok) v(half)
.tran 20n 314u 0 100n

.meas tran trip_fall_v find v(vdd) when v(bod_ok)=v(half) fall=1
.meas tran trip_rise_v find v(vdd) when v(bod_ok)=v(half) rise=last
.meas tran hysteresis_mv param='(trip_rise_v - trip_fall_v)*1000'

.end
