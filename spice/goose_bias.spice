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
* a copy of the core current charges sense, which ends the kick, so nothing flows
* here once the core runs. Power-down clears sense for the next release.
XMP4 sense pgate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN4 sense pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP5 kick_mid pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP6 kick sense kick_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN5 kick sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
C5 ib vss 10f

.ends goose_bias
