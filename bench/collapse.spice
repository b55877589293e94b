goose_tx with vdd collapsing to 1.0 V in mid-burst for 2 us
.include ../spice/goose_tx.spice
.include amled.spice
.include encoder.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

* vdd falls to 1.0 V in 200 ns from 1.1 us, and is back at 3.5 us
vvdd vdd 0 pwl(0 {vdd} 1.1u {vdd} 1.3u 1.0 3.3u 1.0 3.5u {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* host sequence
* VBIAS and valid are withdrawn from 1.06 us, so that VBIAS is gone before vdd reaches 2.5 V,
* and both come back once ready has returned: VBIAS from 4.8 us and data at 5 us
vvbias vbias 0 pwl(0 {vbias} 1.06u {vbias} 1.1u 0 4.8u 0 5u {vbias})
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddl})
rrstn rstn_src rst_n 1k
vvalid valid_src 0 pwl(0 {vddl} 1.06u {vddl} 1.0601u 0 5u 0 5.0001u {vddl})
rvalid valid_src valid 1k
xencoder clk rst_n ready valid in rst take data logic 0 goose_encoder_stim

vlow low_src 0 0
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(vbias) v(ready) v(xdut.ok) v(take) i(v.xled.vaval)
tran 50p 5.35u 0 100n
wrdata collapse.dat v(vdd) v(vbias) v(ready) v(xdut.ok) v(take) i(v.xled.vaval)
.endc
.end
