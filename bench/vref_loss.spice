goose_tx without its reference: pd released with vref at 0 V, then vref applied, removed mid-burst and applied again
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}

* host sequence
* pd falls at 0.1 us with vref still at 0 V, vref rises at 1.1 us, falls at 1.8 us and rises
* again at 2.3 us, each edge over 100 ns through the 10 kohm source
vpd pd_src 0 pwl(0 {vddl} 0.1u {vddl} 0.1001u 0)
vvref vref_src 0 pwl(0 0 1.1u 0 1.2u 1.2 1.8u 1.2 1.9u 0 2.3u 0 2.4u 1.2)
rvref vref_src vref 10k

* bit 0 frames back to back: rst rises half a clock before in, both fall at the end of the half
vin in_src 0 pulse(0 {vddl} 12.5n 100p 100p 37.4n 100n)
vrst rst_src 0 pulse(0 {vddl} 6.25n 100p 100p 43.65n 100n)
xbuf_in in_src 0 0 logic logic in sky130_fd_sc_hd__buf_2
xbuf_rst rst_src 0 0 logic logic rst sky130_fd_sc_hd__buf_2
xbuf_pd pd_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

* sense levels of the corner
* the same blocks with vref falling from 1.2 to 0.45 V at 0.42 V/us and returning faster
* the sense lags this fall by about 50 mV, which is 4 ns on the 100 ns edge of the macro's vref
vlevel_pd level_pd_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1001u 0)
rlevel_pd level_pd_src level_pd 1k
vlevel_ref level_ref_src 0 pwl(0 1.2 0.2u 1.2 2.0u 0.45 2.9u 1.2)
rlevel_ref level_ref_src level_ref 10k
xlevel_bias level_pd level_ib vdd 0 goose_bias
xlevel_bod level_ref level_ib level_pd level_ok vdd 0 goose_bod
xlevel_ctrl level_ok level_pd level_ctrl_ok level_ready vddl vdd 0 goose_ctrl

.control
set wr_singlescale
set wr_vecnames
save v(vref) v(in) v(ready) i(v.xled.vaval) v(level_ref) v(xlevel_bod.present)
tran 1n 3u
wrdata vref_loss.dat v(vref) v(in) v(ready) i(v.xled.vaval) v(level_ref) v(xlevel_bod.present)
.endc
.end
