goose_tx power-down current, VBIAS at 0 V, at its corner value and floating
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0

vlogic logic 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* pins as the encoder drives them in power-down: in low, rst and pd high
vhigh high_src 0 {vddl}
vlow low_src 0 0
xbuf_in low_src 0 0 logic logic in sky130_fd_sc_hd__buf_2
xbuf_rst high_src 0 0 logic logic rst sky130_fd_sc_hd__buf_2
xbuf_pd high_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2

* one macro with VBIAS grounded, one with VBIAS applied, one with VBIAS left floating
vvdd0 vdd0 0 {vdd}
vvddl0 vddl0 0 {vddl}
xdut0 in rst pd ready0 vref anode0 vdd0 vddl0 0 goose_tx
xled0 anode0 0 amled
cready0 ready0 0 20f

vvdd1 vdd1 0 {vdd}
vvddl1 vddl1 0 {vddl}
vvbias vbias 0 {vbias}
xdut1 in rst pd ready1 vref anode1 vdd1 vddl1 0 goose_tx
xled1 anode1 vbias amled
cready1 ready1 0 20f

* the floating cathode sits on the capacitance of the host's VBIAS net
vvdd2 vdd2 0 {vdd}
vvddl2 vddl2 0 {vddl}
xdut2 in rst pd ready2 vref anode2 vdd2 vddl2 0 goose_tx
xled2 anode2 cathode2 amled
ccathode2 cathode2 0 100p
cready2 ready2 0 20f

.control
tran 10n 6u
let supply0 = -(i(vvdd0) + i(vvddl0)) * 1e6
let supply1 = -(i(vvdd1) + i(vvddl1)) * 1e6
let supply2 = -(i(vvdd2) + i(vvddl2)) * 1e6
meas tran i_vbias0 avg supply0 from=4u to=6u
meas tran i_vbias8 avg supply1 from=4u to=6u
meas tran i_floating avg supply2 from=4u to=6u
let i_pd_ua = i_vbias0
print i_pd_ua
let i_pd_ua = i_vbias8
print i_pd_ua
let i_pd_ua = i_floating
print i_pd_ua
.endc
.end
