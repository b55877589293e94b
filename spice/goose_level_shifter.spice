.subckt goose_level_shifter a y yb force_low_n force_high_n vddl vdd vss

* input complement on vddl
* long channels, because at ff_hot a minimum-length pmos leaks about 0.2 uA with the input high,
* and the power-down input stays high through power-down. the pmos is wide for the 1.62 V edge.
XMPI ab a vddl vddl sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNI ab a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pull-downs
* wide against the loads because at ss_cold the gates only reach 1.62 V, about 0.6 V over threshold
XMNA set a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNB clr ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5.0 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cross-coupled loads
* narrow so the pull-downs win the contention with margin
XMPA set clr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB clr set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* safe state
* a low force input holds y low or high whatever vddl does. long, so that an input driven
* against the forced state meets a few uA, which the pull-downs overcome
XMPFL set force_low_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPFH clr force_high_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output inverters, sized for the driver's logic inputs
XMPY y set vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNY y set vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPYB yb clr vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNYB yb clr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends goose_level_shifter
