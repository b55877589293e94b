goose_tx with vddl lost in mid-burst, fast or slowly, for 1 us and returning over 5 us
.include ../spice/goose_tx.spice
.include amled.spice
.include encoder.spice
.include encoder_run.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 fall=50n
.csparam stop={7.35u + fall}

* vddl and the pin buffers' supply fall together from 1 us, in 50 ns unless a case sets the fall
vvdd vdd 0 {vdd}
vvddl vddl 0 pwl(0 {vddl} 1u {vddl} {1u + fall} 0 {2u + fall} 0 {7u + fall} {vddl})
vlogic logic 0 pwl(0 {vddl} 1u {vddl} {1u + fall} 0 {2u + fall} 0 {7u + fall} {vddl})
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
save v(vddl) v(ready) v(take) i(v.xled.vaval)
tran 50p $&stop 0 0.5n
wrdata vddl_loss.dat v(vddl) v(ready) v(take) i(v.xled.vaval)
.endc
.end
