goose_tx with vdd dipping to 2.6 V in mid-burst, or stepping from 3.6 to 3.0 V and back
.include ../spice/goose_tx.spice
.include amled.spice
.include encoder.spice
.include encoder_run.spice

.param vdd=3.3 vddl=1.8 vbias=8.0
.param dip_fall=200n step=0

* the trip of this very sample is read first, on a 1 mV/us sweep from 2.96 to 2.76 V,
* and the clock starts at 204.5 us with the dip 1.5 us later
.param dip_at=206u
.csparam dip_end={dip_at + dip_fall + 3.8u}
.csparam step_case={step}
vvdd vdd 0 pwl(0 {vdd} 2u {vdd} 2.5u 2.96 202.5u 2.76 204.5u {vdd}
+ {dip_at} {vdd} {dip_at + dip_fall} 2.6 {dip_at + dip_fall + 1u} 2.6 {dip_at + dip_fall + 1.2u} {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 {vbias}
vvref vref_src 0 1.2
rvref vref_src vref 10k

vlow low_src 0 0
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames

* legal step: 10 ns each way at every corner, 1 us at 3.0 V, a few bits either side
if step_case > 0.5
  alter @vvdd[pwl] = [ 0 3.6 1.5e-6 3.6 1.51e-6 3.0 2.51e-6 3.0 2.52e-6 3.6 3e-6 3.6 3.1e-6 3.6 3.2e-6 3.6 3.3e-6 3.6 ]
  save v(vdd) v(take) v(ready) v(xdut.ok) i(v.xled.vaval)
  tran 50p 3.3u 0 100n
  wrdata step.dat v(vdd) v(take) v(ready) v(xdut.ok) i(v.xled.vaval)
else
  * clock and reset held until the burst
  * a running clock would cost 200 us of 80 MHz events during the sweep, and the cosimulated
  * flip-flops take their asynchronous reset only on an edge, so reset is released after the
  * clock has started
  let high = @vvddl[dc]
  alter @vclk[pulse] = [ 0 $&high 204.5e-6 100p 100p 6.15n 12.5n ]
  alter @vrstn[pwl] = [ 0 0 204.55e-6 0 204.5501e-6 $&high ]
  save v(vdd) v(take) v(ready) i(v.xled.vaval)
  tran 50p $&dip_end 0 100n
  wrdata dip.dat v(vdd) v(take) v(ready) i(v.xled.vaval)
end
.endc
.end
