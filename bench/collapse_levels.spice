goose_tx without the encoder, vdd collapsing to one depth and returning
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 depth=1.0 fall=50n

* vdd falls at 1.2 us, once ready is up at every corner, stays at the depth for 1 us and returns as
* fast as it fell
.param hold_end={1.2u + fall + 1u}
vvdd vdd 0 pwl(0 {vdd} 1.2u {vdd} {1.2u + fall} {depth} {hold_end} {depth} {hold_end + fall} {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvref vref_src 0 1.2
rvref vref_src vref 10k

* pins
* VBIAS is absent, as the host must remove it before vdd reaches 2.5 V. in is held high, so the
* switch stays closed whenever ok lets it, and rst is low.
vvbias vbias 0 0
vpd pd_src 0 pwl(0 {vddl} 50n {vddl} 51n 0)
xbuf_pd pd_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
xbuf_in logic 0 0 logic logic in sky130_fd_sc_hd__buf_2
xbuf_rst 0 0 0 logic logic rst sky130_fd_sc_hd__buf_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

* the divider tap and vref give the sample's own falling trip
* a 10 ns maximum step let the switch gate rise for 50 ns at the end of a fast fall, which no finer
* step shows
.save v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) v(xdut.xbod.tap) v(vref)
.tran 1n {hold_end + fall + 1.2u} 0 4n

.control
set wr_singlescale
set wr_vecnames
run
wrdata collapse_levels.dat v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) v(xdut.xbod.tap) v(vref)
.endc
.end
