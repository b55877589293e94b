.subckt goose_driver fire hold ok anode vdd vss

* enable, 5 v logic at about 2:1 p/n and minimum length
XMPE1 fire_ok_n fire vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPE2 fire_ok_n ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNE1 fire_ok_n fire enable_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNE2 enable_mid ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dead time
* long-channel pairs hold the break-before-make gap at 0.6 to 0.9 ns on both edges
XMPT1 open_delay tgp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=2.0 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT1 open_delay tgp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT2 open_late open_delay vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNT2 open_late open_delay vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPT3 clear_delay clear vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1.0 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNT3 clear_delay clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.0 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPT4 clear_late clear_delay vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNT4 clear_late clear_delay vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=4.58 ps=4.58

* clear gate driver
XMPC1 clear_n fire_ok_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC2 clear_n open_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1 clear_n fire_ok_n clear_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC2 clear_mid open_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wide, because turning the clear off is on the path to closing the switch
XMPCD clear clear_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNCD clear clear_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* switch enable
* the switch closes only after the clearing nmos gate has fallen
XMPN1 close_mid fire_ok_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPN2 close clear_late close_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNN1 close fire_ok_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNN2 close clear_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch nmos gate driver, tapered about 4x a stage
XMPG1 close_n close vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNG1 close_n close vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* sized for the 20 um switch nmos gate
XMPGN tgn close_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNGN tgn close_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8.0 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* switch pmos gate driver, tapered about 4x a stage
* the pmos opens only after the nmos is off. the nmos kick is then shared with the quench
* capacitor, and the last kick on the isolated anode is the pmos one, upwards out of avalanche.
XMPP1 release_mid close vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPP2 release tgn release_mid vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNP1 release close vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNP2 release tgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPG2 release_n release vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMNG2 release_n release vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sized for the 40 um switch pmos gate
XMPGP tgp release_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=16.0 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNGP tgp release_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12.0 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* reset gate
* the reset waits for the delayed open sense, so it never overlaps a closed switch
XMPH hold_n hold vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH hold_n hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPR1 reset_n ok vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR2 reset_n hold_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPR3 reset_n open_late vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNR1 reset_n ok reset_mid1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR2 reset_mid1 hold_n reset_mid2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNR3 reset_mid2 open_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* reset pmos
* restores the anode, about 0.26 pF with the emitter, well within 4 ns at ss_cold
XMRST anode reset_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.0 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* keeper
* a stack of sixteen minimum-width 20 um devices, the longest the models take, sets 20 to 200 nA
XMK1 anode vss keep1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK2 keep1 vss keep2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK3 keep2 vss keep3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK4 keep3 vss keep4 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK5 keep4 vss keep5 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK6 keep5 vss keep6 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK7 keep6 vss keep7 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK8 keep7 vss keep8 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK9 keep8 vss keep9 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK10 keep9 vss keep10 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK11 keep10 vss keep11 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK12 keep11 vss keep12 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK13 keep12 vss keep13 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK14 keep13 vss keep14 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK15 keep14 vss keep15 vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84
XMK16 keep15 vss vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.21 as=0.21 pd=1.84 ps=1.84

* transmission gate
* wide pmos because the quench ends near 2 V, where the nmos is nearly off at ss_cold
XMTP anode tgp sw vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=12.0 ps=12.0
XMTN anode tgn sw vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=7.0 ps=7.0

* injection compensation
* a dummy of the switch nmos width, drain and source on the anode, is switched on as the switch
* nmos turns off and returns the charge that its edge takes. without it the anode and the quench
* capacitor dip 10 to 50 mV at release, back into avalanche above 10 uA.
XMPCI compensate close vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCI compensate close vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD anode compensate anode vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=5.8 as=2.9 pd=14.0 ps=7.0

* clearing nmos
* clears 2.5 V on the quench capacitor to 20 mV within 9 ns at ss_cold
XMCLR sw clear vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=3.0 ps=12.0

* quench capacitor
* four matched units of 0.468 pF at tt, drawn as a 2 by 2 array. the unit is centred on the
* extracted layout, so that ss at 125 c and ff at -40 c keep equal margins to the charge window.
XCQ1 sw vss sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
XCQ2 sw vss sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
XCQ3 sw vss sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15
XCQ4 sw vss sky130_fd_pr__cap_mim_m3_1 w=15.15 l=15.15

.ends goose_driver
