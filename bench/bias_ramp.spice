goose bias on a vdd ramp from 0 V with pd low

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice

.option method=gear

.param vdd=3.3 ramp=10u

Vvdd vdd 0 pwl(0 0 {ramp} {vdd})

* inputs
Vpd pd_source 0 0
Rpd pd_source pd 1k
Vref ref_source 0 1.2
Rref ref_source vref 10k

Xbias pd ib_bias vdd 0 goose_bias
Vsense ib ib_bias 0
Xbod vref ib pd bod_ok vdd 0 goose_bod

.save v(vdd) i(Vsense)
.tran {ramp/2000} {ramp + 10u} 0 {ramp/2000}

.control
run
let t_end = time[length(time) - 1]
let t_from = t_end - 1u
meas tran i_settled avg i(Vsense) from=$&t_from to=$&t_end

* vdd at the last sample outside 10 % of the settled current; a core that never starts
* reads as the corner's vdd
let outside = abs(i(Vsense)/i_settled - 1) gt 0.1
let settled_vdd_v = vecmax(v(vdd) * outside)
echo settled_vdd_v = $&settled_vdd_v
.endc

.end
