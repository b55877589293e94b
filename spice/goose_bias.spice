.subckt goose_bias pd ib vdd vss

* power-down inverter, minimum size
XMPI pd_n pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI pd_n pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, 0.5 uA a branch
* l of 2 to 4 um keeps the branch currents equal from 2.5 to 3.6 V, and the 4:1 nmos ratio
* puts about 60 mV across the resistor
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* six units of l = 17 in one row between dummies. With the pair in fingers of XMN1's width and
* 120 um of resistor, ib at ss_cold was 0.65 uA, too little for the comparator's response time.
XR1A nsource core1 vss sky130_fd_pr__res_high_po_0p35 l=17
XR1B core1 core2 vss sky130_fd_pr__res_high_po_0p35 l=17
XR1C core2 core3 vss sky130_fd_pr__res_high_po_0p35 l=17
XR1D core3 core4 vss sky130_fd_pr__res_high_po_0p35 l=17
XR1E core4 core5 vss sky130_fd_pr__res_high_po_0p35 l=17
XR1F core5 vss vss sky130_fd_pr__res_high_po_0p35 l=17
XMP1 ngate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pgate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sink, twice xmn1 for 1 uA
XMN3 ib ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* the kick runs while timer is high: at once on pd release, and again once the core copy has
* stayed under the trickle for 0.5 to 1 us. Sense only detects the stop (0.1 to 0.35 us).
* The delay comes from a poly resistor into a gate-oxide capacitor, because a mos trickle
* into a capacitor spreads it over 2.8 to 3.7x across process, supply and temperature.
* A legal supply step starves the core for 10 to 80 ns, which that delay rides out.
* copy as xmn1, two to seven times the trickle once the core runs
XMN4 sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 fF, lets sense follow a rising supply so the kick is on from the start of a ramp.
* Less lets the copy's leakage hold sense low on a 10 us ramp at fs and 125 C.
XCS sense vdd sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* presets sense high in power-down, minimum size
XMP4 sense pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* trickle, 0.1 to 0.24 uA from 3.0 to 3.6 V, off in power-down
* eleven l = 20 devices in series, because the kit's models stop at l = 20
XMS0 trickle0 pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS1 trickle1 vss trickle0 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 trickle2 vss trickle1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS3 trickle3 vss trickle2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS4 trickle4 vss trickle3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS5 trickle5 vss trickle4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS6 trickle6 vss trickle5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS7 trickle7 vss trickle6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS8 trickle8 vss trickle7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS9 trickle9 vss trickle8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS10 trickle10 vss trickle9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS11 sense vss trickle10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stop detector
* the wide nmos puts the threshold near 1 V, so sense flips early after the stop
XMP10 sense_n sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN10 sense_n sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delay timer, about 0.7 us at tt
* switch and reset, minimum size
XMP11 charge sense_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN11 timer sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1 Mohm in five pieces of the core resistor's width
XR2 charge timer1 vss sky130_fd_pr__res_high_po_0p35 l=200
XR3 timer1 timer2 vss sky130_fd_pr__res_high_po_0p35 l=200
XR4 timer2 timer3 vss sky130_fd_pr__res_high_po_0p35 l=200
XR5 timer3 timer4 vss sky130_fd_pr__res_high_po_0p35 l=200
XR6 timer4 timer vss sky130_fd_pr__res_high_po_0p35 l=200
* about 0.65 pF of gate oxide to vdd, inverted over the whole swing. A mim capacitor here
* moves with the resistor's corner (res and cap high together) and widens the delay to 2.2x.
XCT vdd timer vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=15 l=16 ad=4.35 as=4.35 pd=30.58 ps=30.58
* presets timer high in power-down, so the kick fires at once after any pd pulse
XMP12 timer pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick logic
* the wide pmos puts the threshold near half of vdd
XMP9 running timer vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMN9 running timer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 kick_mid pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 kick running kick_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 kick running vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 kick pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 pgate kick ngate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps, minimum size
XMN8 ngate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 pgate pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42


.ends goose_bias
