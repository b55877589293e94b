.subckt goose_ctrl bod_ok pd_h ok ready vddl vdd vss

* vddl sense, a ratioed stage on vdd with both devices gated by vddl
* lost rises as vddl falls, because the nmos loses drive while the pmos gains it, so the sense acts
* on a fall as well as on a return. the trip rises with vdd by about 0.37 V/V and with the nmos
* threshold. the stage draws 90 to 490 nA while enabled and none in power-down.
* on a 10 us ramp lost lags the static trip by about 30 mV each way, which is set by the stage
* current against the few fF on lost. lost therefore sees short devices only and drives no capacitor.
* pd_h switch at the vdd end, away from lost
XMS1 sense_switch pd_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the pull-up's length sets the stage current, 9 um for 120 nA at ss_cold and 480 nA at ff_hot
XMS3 sense_mid vddl sense_switch vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* shorted by xms4 while lost is high, 7 % of the pull-up's length for about 14 mV of static hysteresis
XMS2 lost vddl sense_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
* as long as xms2, so the two share one diffusion with lost between them
XMS4 lost present sense_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.75 ad=0.12 as=0.12 pd=1.42 ps=1.42
* short device on lost over the long one, so the long channel hangs off sink1
XMS5 lost vddl sink1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the pull-down's length centres the release, 1.34 V at ss_cold and 1.53 V at ff_hot
XMS6 sink1 vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=9.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS8 lost pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* lost drives this inverter alone. the nor takes the copy gone, which keeps the nor's gates and
* wiring off lost.
XMS9 present lost vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS10 present lost vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS11 gone present vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS12 gone present vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vdd good, two pmos diode drops under vdd
* good follows vdd down through the capacitor on a fast fall, so the same two drops set the trip at
* any fall rate: 1.43 to 2.73 V falling and 1.50 to 2.75 V rising over nine corners and vddl 1.62
* to 1.98 V. the trip should lie above the vdd at which the comparator starves, which also scales
* with the pmos threshold, but the release must stay under the lowest rising trip of the comparator
* (2.85 V). a comparator that rises first would find the latch below still set and hold ok low.
* longer diodes lift the hot corners but release at 2.89 V at ss_cold with vddl 1.98 V. the 32 long
* loads gated by vddl draw 15 to 50 nA.
XMD1 stack pd_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD2 diode diode stack stack sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 good good diode diode sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD4 good vddl load1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD5 load1 vddl load2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD6 load2 vddl load3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD7 load3 vddl load4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD8 load4 vddl load5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD9 load5 vddl load6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD10 load6 vddl load7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD11 load7 vddl load8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD12 load8 vddl load9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD13 load9 vddl load10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD14 load10 vddl load11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD15 load11 vddl load12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD16 load12 vddl load13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD17 load13 vddl load14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD18 load14 vddl load15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD19 load15 vddl load16 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD20 load16 vddl load17 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD21 load17 vddl load18 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD22 load18 vddl load19 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD23 load19 vddl load20 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD24 load20 vddl load21 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD25 load21 vddl load22 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD26 load22 vddl load23 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD27 load23 vddl load24 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD28 load24 vddl load25 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD29 load25 vddl load26 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD30 load26 vddl load27 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD31 load27 vddl load28 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD32 load28 vddl load29 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD33 load29 vddl load30 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD34 load30 vddl load31 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD35 load31 vddl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ten times the node's own load, so good keeps nine tenths of a fast fall
XCD vdd good sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* collapse flag on vddl, high while good is low
* vddl stays up when vdd collapses, so this stage keeps its drive down to vdd = 0. the long pmos
* and wide nmos put its threshold near the nmos threshold. both devices are in weak inversion there
* at cold corners, so vddl still moves the trip by about 0.2 V over its range.
XMD36 collapse_top pd_h vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD37 collapse good collapse_top vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMD38 collapse good vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD39 collapse pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* collapsed = collapse or (collapsed and bod_ok), minimum size
* it outlasts the collapse until the comparator has gone low, because a comparator that starved
* before it decided still holds bod_ok high when vdd comes back past the good threshold. collapse
* swings to vddl only, so near the top of the trip xmf1 is weakly on, and xmf4 overrides it.
XMF1 latch_mid collapse vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF2 collapsed_n collapsed latch_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF3 collapsed_n bod_ok latch_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF4 collapsed_n collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF5 collapsed_n collapsed latch_low vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF6 latch_low bod_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF7 collapsed collapsed_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF8 collapsed collapsed_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bod_ok inverter, minimum size
XMP1 bad bod_ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN1 bad bod_ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok = nor(bad, pd_h, gone, collapsed), pmos stack twice as wide
XMP2 nor1 pd_h vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 nor2 bad nor1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 nor3 gone nor2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP7 ok collapsed nor3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 ok pd_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN3 ok bad vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN4 ok gone vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN7 ok collapsed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* collapse held for about 100 ns after it clears, on vddl
* on a return of vdd within tens of ns the comparator, still unbiased, can drive bod_ok high for
* 20 to 30 ns below the rising trip after the latch above has let go. the weak pull-up and 40 fF
* stretch the end of the collapse over that. held rises at once with collapse.
XMH1 collapse_n collapse vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2 collapse_n collapse vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCH collapse_n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
XMH3 held collapse_n vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH4 held collapse_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ok held low from the vddl side
* below about 1 V of vdd no vdd-side device can pull ok down, and the ready stage would see it
* between its two thresholds and keep ready's charge. four times the width of the nor's pmos
* stack, so it wins while held outlasts the latch.
XMN10 ok held vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready on vddl
* wide for the 1.62 V supply at -40 C, where the 5 V pmos has under 0.5 V of drive
XMP5 ready_n ok vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 ready_n ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 ready ready_n vddl vddl sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN6 ready ready_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ready held low from the vdd side
* below about 1 V of vddl the stage above has no drive and ready floats up with vddl, high enough
* for the host's logic to read it as ready. a pull-down gated from vdd keeps it low while ok is.
XMP8 ok_n ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN8 ok_n ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN9 ready ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends goose_ctrl
