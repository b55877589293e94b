goose_tx wake from a long power-down and from a two-clock one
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

* power-down until 1 us, then two clocks of it at 7 us
vpd pd_src 0 pwl(0 {vddl} 1u {vddl} 1.0001u 0 7u 0 7.0001u {vddl} 7.025u {vddl} 7.0251u 0)
xbuf_pd pd_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(in) i(v.xled.vaval)
tran 50p 13u
wrdata wake.dat v(pd) v(ready) v(in) i(v.xled.vaval)
.endc
.end
