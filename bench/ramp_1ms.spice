goose_tx on a 1 ms vdd ramp with VBIAS grounded and the pins toggling in bursts
.include ../spice/goose_tx.spice
.include amled.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 stop=1.02m ceiling=10n
.csparam stop={stop}
.csparam ceiling={ceiling}

vvdd vdd 0 pwl(0 0 1m {vdd})
vvddl vddl 0 {vddl}
vlogic logic 0 {vddl}
vvbias vbias 0 0
vvref vref_src 0 1.2
rvref vref_src vref 10k

* bursts of bit 0 frames: rst rises half a clock before in, both fall at the end of the half
* 2 us of frames every 20 us from 10 us. the sources themselves stay still between bursts, so that
* no edge there sets the time step; outside a burst in stays low and rst high, as the encoder
* holds them.
vin_burst in_burst 0 pwl(0 0
+ 12.5n 0 12.6n {vddl} 50n {vddl} 50.1n 0
+ 112.5n 0 112.6n {vddl} 150n {vddl} 150.1n 0
+ 212.5n 0 212.6n {vddl} 250n {vddl} 250.1n 0
+ 312.5n 0 312.6n {vddl} 350n {vddl} 350.1n 0
+ 412.5n 0 412.6n {vddl} 450n {vddl} 450.1n 0
+ 512.5n 0 512.6n {vddl} 550n {vddl} 550.1n 0
+ 612.5n 0 612.6n {vddl} 650n {vddl} 650.1n 0
+ 712.5n 0 712.6n {vddl} 750n {vddl} 750.1n 0
+ 812.5n 0 812.6n {vddl} 850n {vddl} 850.1n 0
+ 912.5n 0 912.6n {vddl} 950n {vddl} 950.1n 0
+ 1012.5n 0 1012.6n {vddl} 1050n {vddl} 1050.1n 0
+ 1112.5n 0 1112.6n {vddl} 1150n {vddl} 1150.1n 0
+ 1212.5n 0 1212.6n {vddl} 1250n {vddl} 1250.1n 0
+ 1312.5n 0 1312.6n {vddl} 1350n {vddl} 1350.1n 0
+ 1412.5n 0 1412.6n {vddl} 1450n {vddl} 1450.1n 0
+ 1512.5n 0 1512.6n {vddl} 1550n {vddl} 1550.1n 0
+ 1612.5n 0 1612.6n {vddl} 1650n {vddl} 1650.1n 0
+ 1712.5n 0 1712.6n {vddl} 1750n {vddl} 1750.1n 0
+ 1812.5n 0 1812.6n {vddl} 1850n {vddl} 1850.1n 0
+ 1912.5n 0 1912.6n {vddl} 1950n {vddl} 1950.1n 0
+ 20u 0 td=10u r=0)
vrst_burst rst_burst 0 pwl(0 {vddl} 0.1n 0
+ 6.25n 0 6.35n {vddl} 50n {vddl} 50.1n 0
+ 106.25n 0 106.35n {vddl} 150n {vddl} 150.1n 0
+ 206.25n 0 206.35n {vddl} 250n {vddl} 250.1n 0
+ 306.25n 0 306.35n {vddl} 350n {vddl} 350.1n 0
+ 406.25n 0 406.35n {vddl} 450n {vddl} 450.1n 0
+ 506.25n 0 506.35n {vddl} 550n {vddl} 550.1n 0
+ 606.25n 0 606.35n {vddl} 650n {vddl} 650.1n 0
+ 706.25n 0 706.35n {vddl} 750n {vddl} 750.1n 0
+ 806.25n 0 806.35n {vddl} 850n {vddl} 850.1n 0
+ 906.25n 0 906.35n {vddl} 950n {vddl} 950.1n 0
+ 1006.25n 0 1006.35n {vddl} 1050n {vddl} 1050.1n 0
+ 1106.25n 0 1106.35n {vddl} 1150n {vddl} 1150.1n 0
+ 1206.25n 0 1206.35n {vddl} 1250n {vddl} 1250.1n 0
+ 1306.25n 0 1306.35n {vddl} 1350n {vddl} 1350.1n 0
+ 1406.25n 0 1406.35n {vddl} 1450n {vddl} 1450.1n 0
+ 1506.25n 0 1506.35n {vddl} 1550n {vddl} 1550.1n 0
+ 1606.25n 0 1606.35n {vddl} 1650n {vddl} 1650.1n 0
+ 1706.25n 0 1706.35n {vddl} 1750n {vddl} 1750.1n 0
+ 1806.25n 0 1806.35n {vddl} 1850n {vddl} 1850.1n 0
+ 1906.25n 0 1906.35n {vddl} 1950n {vddl} 1950.1n 0
+ 2u 0 2.0001u {vddl} 20u {vddl} td=10u r=0)

* frames without a break from 760 us, where vdd is 2.28 to 2.74 V and below every falling trip,
* to the end of the run
vin_dense in_dense 0 pulse(0 {vddl} 760.0125u 100p 100p 37.4n 100n)
vrst_dense rst_dense 0 pulse({vddl} 0 760.05u 100p 100p 56.15n 100n)
vlow low_src 0 0

xgate_in in_burst in_dense 0 0 logic logic in sky130_fd_sc_hd__or2_2
xgate_rst rst_burst rst_dense 0 0 logic logic rst sky130_fd_sc_hd__and2_2
xbuf_pd low_src 0 0 logic logic pd sky130_fd_sc_hd__buf_2
cready ready 0 20f

xdut in rst pd ready vref anode vdd vddl 0 goose_tx
xled anode vbias amled

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
* every pin edge is a breakpoint of its source, so the ceiling only sets the step inside the
* windows and between bursts
tran 2n $&stop 0 $&ceiling
wrdata ramp_1ms.dat v(vdd) v(ready) v(xdut.ok) v(xdut.xdriver.tgn) i(vvbias)
.endc
.end
