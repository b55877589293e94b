* supplies
vvdd vdd vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
vvbias vbias vss {vbias}

* enable, a 5 v node
rok vdd ok 1k

* input buffers on vddl, driving the macro pins in and rst
rin in_source in_drive 50
rrst rst_source rst_drive 50
xbufin in_drive vss vss vddl vddl in sky130_fd_sc_hd__buf_2
xbufrst rst_drive vss vss vddl vddl rst sky130_fd_sc_hd__buf_2

* level shifters and driver
xshiftin in fire fire_n vdd vdd vddl vdd vss goose_level_shifter
xshiftrst rst hold hold_n vdd vdd vddl vdd vss goose_level_shifter
xdriver fire hold ok anode vdd vss goose_driver

* emitter
xled anode vbias amled
