goose driver anode and switch-side capacitance

.include ../spice/goose_driver.spice

* quench capacitor unit as drawn, for the reference that is taken off the switch side
.param unit=15.15

* supplies
vvdd vdd vss {vdd}
vvss vss 0 0

* driver held between pulses: switch open, clearing nmos on, reset pmos off, keeper on the anode.
* each test current has a driver of its own, because a current into the anode also reaches the
* switch side through the open switch.
vfire fire_source vss 0
vhold hold_source vss {vdd}
vok ok_source vss {vdd}
rfire_anode fire_source fire_anode 1k
rhold_anode hold_source hold_anode 1k
rok_anode ok_source ok_anode 1k
xanode fire_anode hold_anode ok_anode anode vdd vss goose_driver
rfire_sw fire_source fire_sw 1k
rhold_sw hold_source hold_sw 1k
rok_sw ok_source ok_sw 1k
xsw fire_sw hold_sw ok_sw anode_sw vdd vss goose_driver

* test currents: the anode without the emitter, the switch side, and four bare units
iac_anode vss anode dc 0 ac 1
iac_sw vss xsw.sw dc 0 ac 1
iac_unit vss unit_top dc 0 ac 1
xunit1 unit_top vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xunit2 unit_top vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xunit3 unit_top vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
xunit4 unit_top vss sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
runit unit_top vss 1g

* capacitance as -sin(phase) / (omega |z|), which holds with the keeper or the clearing
* nmos in parallel
.ac lin 3 9meg 11meg
.save v(anode) v(xsw.sw) v(unit_top)
.meas ac z_anode find vm(anode) at=10meg
.meas ac p_anode find vp(anode) at=10meg
.meas ac z_sw find vm(xsw.sw) at=10meg
.meas ac p_sw find vp(xsw.sw) at=10meg
.meas ac z_unit find vm(unit_top) at=10meg
.meas ac p_unit find vp(unit_top) at=10meg
.meas ac cp_ff param='-sin(p_anode) / (6.283185e7 * z_anode) * 1e15'
.meas ac cq_ff param='-sin(p_sw) / (6.283185e7 * z_sw) * 1e15'
.meas ac mim_ff param='-sin(p_unit) / (6.283185e7 * z_unit) * 1e15'
.meas ac cs_ff param='cq_ff - mim_ff'
.end
