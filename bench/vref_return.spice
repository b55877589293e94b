goose_tx with vdd held below the falling trip while vref returns from 0 V
.include ../spice/goose_tx.spice
.include amled.spice
.include logic.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 vlow=2.7 controller=0

* vdd under the falling trip of every corner, then back to the corner's own value so that a macro
* that never decides cannot pass. with the sleep controller in charge pd is released 1.6 us later,
* so vdd stays low 1.6 us longer.
.param vdd_back={3u + controller*1.6u}
vvdd vdd 0 pwl(0 {vlow} {vdd_back} {vlow} {vdd_back + 0.2u} {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}

* reference
* the source rises over 100 ns from 1 us and passes 1.188 V at 1.099 us. vref_ok follows two clocks
* after that, which is ahead of the pin itself (1.22 to 1.26 us behind the 10 kohm source) and so
* harder on the macro.
vvref vref_src 0 pwl(0 0 1u 0 1.1u 1.2)
rvref vref_src vref 10k
vvref_ok vref_ok_src 0 pwl(0 0 1.124u 0 1.1241u {vddl})
rvref_ok vref_ok_src vref_ok 1k

* macro alone (controller = 0)
* pd falls at 0.1 us with vref still at 0 V, and bit 0 frames follow back to back: rst rises half a
* clock before in, both fall at the end of the half. rst meets the logic's rst, which the idle
* encoder holds high, in an and gate, so the bench's rst stays high while the controller drives.
vpd pd_src 0 pwl(0 {vddl} 0.1u {vddl} 0.1001u {controller*vddl})
vin in_src 0 pulse(0 {(1 - controller)*vddl} 12.5n 100p 100p 37.4n 100n)
vrst rst_src 0 pulse({controller*vddl} {vddl} 6.25n 100p 100p 43.65n 100n)

* sleep controller and encoder (controller = 1)
* valid is high throughout, so pd is released as soon as the controller allows
vclk clk_src 0 pulse(0 {vddl} 0 100p 100p 6.15n 12.5n)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 50n 0 50.1n {vddl})
rrstn rstn_src rst_n 1k
vvalid valid_src 0 {controller*vddl}
rvalid valid_src valid 1k
xlogic clk rst_n ready valid vref_ok in_logic rst_logic take pd_logic data logic 0 goose_logic_stim

* pins, the bench's and the logic's together
xgate_pd pd_src pd_logic 0 0 logic logic pd sky130_fd_sc_hd__and2_2
xgate_in in_src in_logic 0 0 logic logic in sky130_fd_sc_hd__or2_2
xgate_rst rst_src rst_logic 0 0 logic logic rst sky130_fd_sc_hd__and2_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.save v(vdd) v(vref) v(ready) i(v.xled.vaval) v(pd)
.tran 1n {vdd_back + 1.5u} 0

.control
set wr_singlescale
set wr_vecnames
run
wrdata vref_return.dat v(vdd) v(vref) v(ready) i(v.xled.vaval) v(pd)
.endc
.end
