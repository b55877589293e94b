goose driver pulse bench

.include amled.spice
.include ../spice/goose_level_shifter.spice
.include ../spice/goose_driver.spice
.include pulse_core.spice

* bits 0 1 0 1 1 from 50 ns, 8 clocks of 12.5 ns each
vin in_source vss pwl(0 0 62.5n 0 62.6n {vddl} 100n {vddl} 100.1n 0 212.5n 0 212.6n {vddl} 250n {vddl} 250.1n 0 262.5n 0 262.6n {vddl} 300n {vddl} 300.1n 0 412.5n 0 412.6n {vddl} 450n {vddl} 450.1n 0 512.5n 0 512.6n {vddl} 550n {vddl} 550.1n 0)
vrst rst_source vss pwl(0 0 56.25n 0 56.35n {vddl} 100n {vddl} 100.1n 0 206.25n 0 206.35n {vddl} 250n {vddl} 250.1n 0 256.25n 0 256.35n {vddl} 300n {vddl} 300.1n 0 406.25n 0 406.35n {vddl} 450n {vddl} 450.1n 0 506.25n 0 506.35n {vddl} 550n {vddl} 550.1n 0)

.save v(in) v(anode) i(v.xled.vaval)

.control
tran 10p 570n 0 100p
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(in) i(v.xled.vaval)
wrdata pulse_anode.dat v(in) v(anode) i(v.xled.vaval)
.endc
.end
