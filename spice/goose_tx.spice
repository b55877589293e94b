.include goose_level_shifter.spice
.include goose_driver.spice
.include goose_bias.spice
.include goose_bod.spice
.include goose_ctrl.spice

.subckt goose_tx in rst pd ready vref anode vdd vddl vss

* level shifters
* while ok is low, fire is forced low and hold high, so the driver restarts from a known state
xshift_in in fire fire_n ok vdd vddl vdd vss goose_level_shifter
xshift_rst rst hold hold_n vdd ok vddl vdd vss goose_level_shifter
xshift_pd pd pd_h pd_hn vdd vdd vddl vdd vss goose_level_shifter

* bias and brown-out
xbias pd_h ib vdd vss goose_bias
xbod vref ib pd_h bod_ok vdd vss goose_bod
xctrl bod_ok pd_h ok ready vddl vdd vss goose_ctrl

* driver
xdriver fire hold ok anode vdd vss goose_driver

* routing between blocks, estimated wire loads
cfire fire vss 8f
chold hold vss 8f
cpd pd_h vss 15f
cib ib vss 10f
cok ok vss 10f
cbod bod_ok vss 5f
* anode route to the macro pin, estimated wire load
canode anode vss 10f

.ends goose_tx
