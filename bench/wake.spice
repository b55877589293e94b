goose_tx wake from a long power-down, by data through the sleep controller, and from a two-clock power-down
.include ../spice/goose_tx.spice
.include amled.spice
.include logic.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* 80 MHz clock and encoder reset on the logic supply
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddl})
rrstn rstn_src rst_n 1k
rvref_ok logic vref_ok 1k

* data wake
* valid falls once the first wake has sent its first bits even at ss_cold,
* so the controller raises pd two idle bits later, and valid returns
* after that
vvalid valid_src 0 pwl(0 {vddl} 3.7u {vddl} 3.7001u 0 4.1u 0 4.1001u {vddl})
rvalid valid_src valid 1k

xlogic clk rst_n ready valid vref_ok in rst take pd_logic data logic 0 goose_logic_stim

* bench power-down until 1.8 us, after the controller's 1.6 us wait for vref_ok,
* and for two clocks at 6 us, on top of the controller's pd
vpd pd_src 0 pwl(0 {vddl} 1.8u {vddl} 1.8001u 0 6u 0 6.0001u {vddl} 6.025u {vddl} 6.0251u 0)
xor_pd pd_src pd_logic 0 0 logic logic pd sky130_fd_sc_hd__or2_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(ready) v(in) v(valid) v(pd_logic) i(v.xled.vaval)
tran 50p 7.9u 0 0.5n
wrdata wake.dat v(pd) v(ready) v(in) i(v.xled.vaval)
.endc
.end
