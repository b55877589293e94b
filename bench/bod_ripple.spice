goose brown-out decisions with ripple on a slow vdd sweep

.include ../spice/goose_bias.spice
.include ../spice/goose_bod.spice
.include ../spice/goose_ctrl.spice

.option method=gear

.param ripple=50m frequency=4meg

* supply: 1 mV/us from 2.93 down to 2.80 V, then from 2.85 up to 2.97 V, with the ripple on top
* (50 mV peak to peak at 4 MHz unless a case sets it), so it crosses each trip for about 50 us
Vvdd vdd_sweep 0 pwl(0 {vdd} 5u {vdd} 12u 2.93 142u 2.80 143u 2.85 263u 2.97)
Vripple vdd vdd_sweep sin(0 {ripple/2} {frequency})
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

* at least 20 steps a ripple period
.param ceiling={min(10n, 0.05/frequency)}
.csparam ceiling={ceiling}

.control
save v(bod_ok) v(ok) v(half)
tran 2n 263u 0 $&ceiling

* edges of bod_ok and ok on each sweep, exactly one each if the decision does not chatter
let last = length(time) - 1
let t = time[1,last]
let falling = (t ge 12u) * (t lt 142.5u)
let rising = (t ge 142.5u)

let high = v(bod_ok) gt v(half)
let change = abs(high[1,last] - high[0,last - 1])
let ripple_edges_fall = floor(mean(change * falling) * last + 0.5)
let ripple_edges_rise = floor(mean(change * rising) * last + 0.5)

let high = v(ok) gt v(half)
let change = abs(high[1,last] - high[0,last - 1])
let ripple_ok_edges_fall = floor(mean(change * falling) * last + 0.5)
let ripple_ok_edges_rise = floor(mean(change * rising) * last + 0.5)

print ripple_edges_fall ripple_edges_rise ripple_ok_edges_fall ripple_ok_edges_rise
.endc

.end
