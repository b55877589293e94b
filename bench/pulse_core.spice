* supplies
vvdd vdd vss {vdd}
vvddl vddl vss {vddl}
vvss vss 0 0
vvbias vbias vss {vbias}

* enable, a 5 v node
rok vdd ok 1k

* input buffers on vddl
rin in_source in 50
rrst rst_source rst 50
xbufin in vss vss vddl vddl in_buffered sky130_fd_sc_hd__buf_2
xbufrst rst vss vss vddl vddl rst_buffered sky130_fd_sc_hd__buf_2

* level shifters and driver
xshiftin in_buffered fire fire_n vddl vdd vss goose_level_shifter
xshiftrst rst_buffered hold hold_n vddl vdd vss goose_level_shifter
xdriver fire hold ok anode vdd vss goose_driver

* emitter
xled anode vbias amled
