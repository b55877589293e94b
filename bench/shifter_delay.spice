goose level shifter delay into the driver's input load

.include ../spice/goose_level_shifter.spice
.include ../spice/goose_driver.spice

.option method=gear

* the input swings to the bottom of the vddl range at every corner
.param vlow=1.62

* supplies
vvdd vdd vss {vdd}
vvddl vddl vss {vlow}
vvss vss 0 0

* input buffer on vddl, 25 ns high and low
vin in_source vss pwl(0 0 20n 0 20.1n {vlow} 45n {vlow} 45.1n 0 70n 0 70.1n {vlow} 95n {vlow} 95.1n 0)
rin in_source in_drive 50
xbuf in_drive vss vss vddl vddl a sky130_fd_sc_hd__buf_2

* shifter into the driver, whose fire input it drives in the macro
xshift a y yb vdd vdd vddl vdd vss goose_level_shifter
rok vdd ok 1k
xdriver y vss ok anode vdd vss goose_driver

.save v(a) v(y)
.tran 10p 110n 0 20p

* second edges, after the latch has settled from the operating point
.meas tran delay_rise trig v(a) val={vlow/2} rise=2 targ v(y) val={vdd/2} rise=2
.meas tran delay_fall trig v(a) val={vlow/2} fall=2 targ v(y) val={vdd/2} fall=2
.meas tran delay_ns param='max(delay_rise, delay_fall)*1e9'

.end
