goose_ctrl with vddl falling over 10 us and returning over 10 us
.include ../spice/goose_level_shifter.spice
.include ../spice/goose_driver.spice

.param vdd=3.3 vddl=1.8 vbias=8.0 ramp=10u

vvdd vdd 0 {vdd}
vvddl vddl 0 pwl(0 {vddl} 2u {vddl} {2u+ramp} 0 {4u+ramp} 0 {4u+2*ramp} {vddl})

* supplies of the block alone, metered
vmeter_vdd vdd ctrl_vdd 0
vmeter_vddl vddl ctrl_vddl 0

* pd_h from its own shifter, bod_ok from an output stage like the detector's, rising after the
* detector has decided so that the collapse latch starts clear
vpd pd 0 0
xshift_pd pd pd_h pd_hn vdd vdd vddl vdd 0 goose_level_shifter
vdecide decide 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
xbod_p bod_ok decide vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbod_n bod_ok decide 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

xdut bod_ok pd_h ok ready ctrl_vddl ctrl_vdd 0 goose_ctrl

* ok's loads: the forced shifters and the driver, with the pins as between bursts
vin in 0 0
xshift_in in fire fire_n ok vdd vddl vdd 0 goose_level_shifter
xshift_rst vddl hold hold_n vdd ok vddl vdd 0 goose_level_shifter
xdriver fire hold ok anode vdd 0 goose_driver
ranode anode vdd 10meg

* ready's load: the host's input cell on vddl, and the pin's wire
xhost ready 0 0 vddl vddl ready_host sky130_fd_sc_hd__buf_2
cready ready 0 20f

.tran 2n {4u+2*ramp} 0 10n

.control
set wr_singlescale
save v(vdd) v(vddl) v(ok) v(ready) i(vmeter_vdd) i(vmeter_vddl)
run
meas tran i_vdd avg i(vmeter_vdd) from=1u to=2u
meas tran i_vddl avg i(vmeter_vddl) from=1u to=2u
let i_enabled_na = (i_vdd + i_vddl) * 1e9
echo "i_enabled_na = $&i_enabled_na"
let half = v(vdd)[0] / 2
meas tran fall_v find v(vddl) when v(ok)=half fall=1
meas tran release_v find v(vddl) when v(ok)=half rise=2
let gap_mv = (release_v - fall_v) * 1000
echo "gap_mv = $&gap_mv"
.endc
.end
