goose bias start-up after a long power-down

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice

.option method=gear

Vvdd vdd 0 {vdd}

* inputs
Vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
Rpd pd_source pd 1k
Vref ref_source 0 1.2
Rref ref_source vref 10k

Xbias pd ib_bias vdd 0 goose_bias
Vsense ib ib_bias 0
Xbod vref ib pd bod_ok vdd 0 goose_bod

.save i(Vsense)
.tran 5n 10u 0 20n

.control
run
meas tran i_settled avg i(Vsense) from=9u to=10u

* last sample outside 10 % of the settled current, so an overshoot counts as unsettled
let outside = time * (abs(i(Vsense)/i_settled - 1) gt 0.1)
let settle = (vecmax(outside) - 2.0005e-6)*1e6
echo settle_us = $&settle
.endc

.end
