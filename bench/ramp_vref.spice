goose_tx on a 10 us vdd ramp with a late reference, pd released once it has settled
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 0
* the reference starts at 4 us and settles at 8 us, and pd is released at 9 us
vvref vref_src 0 pwl(0 0 4u 0 8u 1.2)
rvref vref_src vref 10k
vpd pd_src 0 pwl(0 {vddl} 9u {vddl} 9.001u 0)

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
save v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
tran 100p 12u 0 0.5n
wrdata ramp_vref.dat v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
.endc
.end
