goose_tx enabled idle current
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* pins as the encoder leaves them between bursts: in and pd low, rst high
vlow low_src 0 0
vhigh high_src 0 {vddl}
xbuf_in low_src 0 0 logic logic in sky130_fd_sc_hd__buf_2
xbuf_rst high_src 0 0 logic logic rst sky130_fd_sc_hd__buf_2
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.tran 10n 12u
.meas tran i_vdd_ua avg par('-i(vvdd)*1e6') from=10u to=12u
.meas tran ready_v find v(ready) at=12u
.end
