goose brown-out trips on a slow vdd ramp

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice
.include ../spice/goose_ctrl.spice

.option method=gear

* supply: down through the falling trip, then up through the rising trip
* 0.25 mV/us from 2.95 to 2.80 V and from 2.85 to 3.00 V, where the trips lie, because
* the latch slows near its flip and a faster ramp shifts each trip outward by several mV
Vvdd vdd 0 pwl(0 {vdd} 5u {vdd} {5u + (vdd - 2.95)*50u} 2.95 {605u + (vdd - 2.95)*50u} 2.80
+ {615u + (vdd - 2.95)*50u} 2.6 {627.5u + (vdd - 2.95)*50u} 2.85 {1227.5u + (vdd - 2.95)*50u} 3.00
+ {1257.5u + (vdd - 2.95)*50u} 3.6)
Vvddl vddl 0 {vddl}

* inputs
Vpd pd_source 0 pwl(0 0 1n 0)
Rpd pd_source pd 1k
Vref ref_source 0 1.2
Rref ref_source vref 10k

Xbias pd ib vdd 0 goose_bias
Xbod vref ib pd bod_ok vdd 0 goose_bod
Xctrl bod_ok pd ok ready vddl vdd 0 goose_ctrl

Ehalf half 0 vdd 0 0.5

.save v(vdd) v(bod_ok) v(half)
.tran 20n {1257.5u + (vdd - 2.95)*50u} 0 100n

.meas tran trip_fall_v find v(vdd) when v(bod_ok)=v(half) fall=1
.meas tran trip_rise_v find v(vdd) when v(bod_ok)=v(half) rise=last
.meas tran hysteresis_mv param='(trip_rise_v - trip_fall_v)*1000'

.end
