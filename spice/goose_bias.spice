.subckt goose_bias pd ib vdd vss

* power-down inverter, minimum size
XMPI pd_n pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI pd_n pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* beta multiplier, 0.5 uA a branch
* l of 2 to 4 um keeps the branch currents equal from 2.5 to 3.6 V, and the 4:1 nmos ratio
* puts about 60 mV across the resistor
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pgate ngate nsource vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR1 nsource vss vss sky130_fd_pr__res_high_po_0p35 l=120
XMP1 ngate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 pgate pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output sink, twice xmn1 for 1 uA
XMN3 ib ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
* the kick runs while sense is high: at once on pd release, and again once the core copy has
* stayed under the trickle for 0.5 to 1 us. A legal supply step starves the core for 10 to 80 ns,
* which that delay rides out. The capacitor goes to vdd, so sense follows a rising supply and
* the kick is on from the start of a ramp.
* copy as xmn1, two to seven times the trickle once the core runs
XMN4 sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 50 fF, sets the delay with the trickle
XCS sense vdd sky130_fd_pr__cap_mim_m3_1 w=5 l=5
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

* kick logic
* the wide pmos lifts the inverter threshold with vdd, so the delay moves less with the trickle
XMP9 running sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.43 as=0.43 pd=3.58 ps=3.58
XMN9 running sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 kick_mid pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 kick running kick_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 kick running vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN6 kick pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 pgate kick ngate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* power-down clamps, minimum size
XMN8 ngate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP7 pgate pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
C1 ngate vss 5f
* estimated wire load
C2 pgate vss 5f
* estimated wire load
C3 sense vss 2f
* estimated wire load
C4 kick vss 2f
* estimated wire load
C6 running vss 2f
* estimated wire load
C5 ib vss 10f

.ends goose_bias
