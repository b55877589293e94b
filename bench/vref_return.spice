goose_tx with vdd held below the falling trip while vref returns from 0 V
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 vlow=2.7

* vdd under the falling trip of every corner until 3 us, then back to the corner's own
* value so that a macro that never decides cannot pass
vvdd vdd 0 pwl(0 {vlow} 3u {vlow} 3.2u {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}

* host sequence
* pd falls at 0.1 us with vref still at 0 V, and vref rises over 100 ns from 1 us through the
* 10 kohm source
vpd pd_src 0 pwl(0 {vddl} 0.1u {vddl} 0.1001u 0)
vvref vref_src 0 pwl(0 0 1u 0 1.1u 1.2)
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

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vref) v(ready) i(v.xled.vaval)
tran 1n 4.5u
wrdata vref_return.dat v(vdd) v(vref) v(ready) i(v.xled.vaval)
.endc
.end
