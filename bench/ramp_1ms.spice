goose_tx on a 1 ms vdd ramp with VBIAS grounded and the pins toggling in bursts
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 pwl(0 0 1m {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 0
vvref vref_src 0 1.2
rvref vref_src vref 10k

* bit 0 frames back to back: rst rises half a clock before in, both fall at the end of the half
vin in_src 0 pulse(0 {vddl} 12.5n 100p 100p 37.4n 100n)
vrst rst_src 0 pulse(0 {vddl} 6.25n 100p 100p 43.65n 100n)
vlow low_src 0 0

* burst envelope: 2 us of frames every 20 us, then frames without a break from 760 us, where vdd
* is 2.28 to 2.74 V and below every falling trip, to the end of the run
vburst burst_src 0 pulse(0 {vddl} 10u 100p 100p 2u 20u)
vdense dense_src 0 pwl(0 0 760u 0 760.0001u {vddl})
xenvelope burst_src dense_src 0 0 logic logic envelope sky130_fd_sc_hd__or2_2
xenvelope_n burst_src dense_src 0 0 logic logic envelope_n sky130_fd_sc_hd__nor2_2

* outside a burst in stays low and rst high, as the encoder holds them
xgate_in in_src envelope 0 0 logic logic in sky130_fd_sc_hd__and2_2
xgate_rst rst_src envelope_n 0 0 logic logic rst sky130_fd_sc_hd__or2_2
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
* a 2 ns step ceiling gives at least 18 points in every in window
tran 2n 1.02m 0 2n
wrdata ramp_1ms.dat v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
.endc
.end
