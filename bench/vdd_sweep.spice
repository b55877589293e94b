goose driver charge across vdd

.include amled.spice
.include ../spice/goose_level_shifter.spice
.include ../spice/goose_driver.spice
.include pulse_core.spice

* one bit 0 from 200 ns
vin in_source vss pwl(0 0 212.5n 0 212.6n {vddl} 250n {vddl} 250.1n 0)
vrst rst_source vss pwl(0 0 206.25n 0 206.35n {vddl} 250n {vddl} 250.1n 0)

.save v(in) i(v.xled.vaval)

.control
set wr_singlescale
set wr_vecnames

alterparam vdd=3.0
reset
tran 10p 300n 0 50p
wrdata sweep_3p0.dat v(in) i(v.xled.vaval)

alterparam vdd=3.3
reset
tran 10p 300n 0 50p
wrdata sweep_3p3.dat v(in) i(v.xled.vaval)

alterparam vdd=3.6
reset
tran 10p 300n 0 50p
wrdata sweep_3p6.dat v(in) i(v.xled.vaval)
.endc
.end
