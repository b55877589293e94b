goose_tx sends 16 PRBS bits from the encoder
.include ../spice/goose_tx.spice
.include amled.spice
.include encoder.spice
.include encoder_run.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}
vvref vref_src 0 1.2
rvref vref_src vref 10k

vlow low_src 0 0
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(take) v(ready) v(in) v(rst) i(v.xled.vaval) i(vvdd)
tran 50p 2.6u 0 0.5n
let supply = -i(vvdd)
wrdata prbs.dat v(take) v(ready) i(v.xled.vaval) supply
.endc
.end
