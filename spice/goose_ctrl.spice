.subckt goose_ctrl bod_ok pd_h ok ready vddl vdd vss

* vddl sense, low while vddl is present
* the pull-up sees only vdd - vddl on its gates, and five 20 um long devices in series keep
* it near 20 nA until vddl collapses
XMPS1 pullup pd_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS2 weak1 vddl pullup vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS3 weak2 vddl weak1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS4 weak3 vddl weak2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS5 weak4 vddl weak3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPS6 lost vddl weak4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS lost vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bod_ok inverter, minimum size
XMP1 bad bod_ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 bad bod_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok = nor(bad, pd_h, lost), pmos stack twice as wide
* pd_h sits at the top of the stack so that a floating lost draws nothing in power-down
XMP2 nor1 pd_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 nor2 bad nor1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 ok lost nor2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ok pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 ok bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 ok lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready on vddl
* wide for the 1.62 V supply at -40 C, where the 5 V pmos has under 0.5 V of drive
XMP5 ready_n ok vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 ready_n ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 ready ready_n vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN6 ready ready_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
C1 lost vss 2f
* estimated wire load
C2 ok vss 10f
* estimated wire load
C3 ready vss 5f

.ends goose_ctrl
