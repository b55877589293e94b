goose_tx woken with VBIAS at 0 V, VBIAS ramped after ready, then a burst
.include ../spice/goose_tx.spice
.include amled.spice
.include encoder.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* host sequence
* pd falls at 0.1 us, VBIAS rises from 2 us to 4 us, and data is offered once VBIAS has settled.
* a burst sent while VBIAS still rises at 4 V/us keeps about 8 uA of avalanche current flowing
* through the closed switch, and the switch opening lifts it over 10 uA for a moment.
vpd pd_src 0 pwl(0 {vddl} 0.1u {vddl} 0.1001u 0)
xbuf_pd pd_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
vvbias vbias 0 pwl(0 0 2u 0 4u {vbias})
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddl})
rrstn rstn_src rst_n 1k
vvalid valid_src 0 pwl(0 0 4u 0 4.0001u {vddl})
rvalid valid_src valid 1k
xencoder clk rst_n ready valid in rst take data logic 0 goose_encoder_stim

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(vbias) v(ready) v(take) i(v.xled.vaval) @d.xled.dfwd[id]
tran 50p 4.45u 0 0.5n
wrdata vbias_late.dat v(vbias) v(ready) v(take) i(v.xled.vaval) @d.xled.dfwd[id]
.endc
.end
