goose driver pulse bench

.include amled.spice
.include ../spice/goose_level_shifter.spice
.include ../spice/goose_driver.spice
.include pulse_core.spice

* bits 0 1 0 1 1 from 200 ns, 8 clocks of 12.5 ns each
vin in_source vss pwl(0 0 212.5n 0 212.6n {vddl} 250n {vddl} 250.1n 0 362.5n 0 362.6n {vddl} 400n {vddl} 400.1n 0 412.5n 0 412.6n {vddl} 450n {vddl} 450.1n 0 562.5n 0 562.6n {vddl} 600n {vddl} 600.1n 0 662.5n 0 662.6n {vddl} 700n {vddl} 700.1n 0)
vrst rst_source vss pwl(0 0 206.25n 0 206.35n {vddl} 250n {vddl} 250.1n 0 356.25n 0 356.35n {vddl} 400n {vddl} 400.1n 0 406.25n 0 406.35n {vddl} 450n {vddl} 450.1n 0 556.25n 0 556.35n {vddl} 600n {vddl} 600.1n 0 656.25n 0 656.35n {vddl} 700n {vddl} 700.1n 0)

.save v(in) v(anode) i(v.xled.vaval)

.control
tran 10p 720n 0 50p
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(in) i(v.xled.vaval)
wrdata pulse_anode.dat v(in) v(anode) i(v.xled.vaval)
.endc
.end
