.subckt goose_bod vref ib pd bod_ok vdd vss

* power-down inverter, minimum size
XMPI pd_n pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI pd_n pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider switch
* 1.9 Mohm draws 1.7 uA at 3.3 V, and the switch drops under 0.1 % of vdd
XMPD top pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNT tap pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* hysteresis switch, on while bod_ok is high
* it shorts the two units between top and upper, so the trips are 1.2 V times 102 and 104
* over 43, 2.847 and 2.902 V, at every corner and temperature. w of 4 keeps it under 3 %
* of the 38 kohm that it shorts.
XMH top sense_n upper vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* resistor row, in drawn order
* every piece is whole units of l 18 (18.9 kohm at tt), each its own instance so that each draws
* its own mismatch. 43 units lie under the tap, 59 above it up to upper, and 2 between
* upper and top. the divider units are interdigitated about the centre of the row, so the
* three groups share one centroid, to a fiftieth of a unit, and a gradient leaves the ratio
* alone. the 25 units in series with vref sit at both ends.
XRF1 vref ref1 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF2 ref1 ref2 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF3 ref2 ref3 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF4 ref3 ref4 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF5 ref4 ref5 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF6 ref5 ref6 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF7 ref6 ref7 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF8 ref7 ref8 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF9 ref8 ref9 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF10 ref9 ref10 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF11 ref10 ref11 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF12 ref11 ref12 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF13 ref12 ref13 vss sky130_fd_pr__res_high_po_0p35 l=18
XR1 div44 tap vss sky130_fd_pr__res_high_po_0p35 l=18
XR2 div1 vss vss sky130_fd_pr__res_high_po_0p35 l=18
XR3 div45 div44 vss sky130_fd_pr__res_high_po_0p35 l=18
XR4 div2 div1 vss sky130_fd_pr__res_high_po_0p35 l=18
XR5 div46 div45 vss sky130_fd_pr__res_high_po_0p35 l=18
XR6 div3 div2 vss sky130_fd_pr__res_high_po_0p35 l=18
XR7 div47 div46 vss sky130_fd_pr__res_high_po_0p35 l=18
XR8 div48 div47 vss sky130_fd_pr__res_high_po_0p35 l=18
XR9 div4 div3 vss sky130_fd_pr__res_high_po_0p35 l=18
XR10 div49 div48 vss sky130_fd_pr__res_high_po_0p35 l=18
XR11 div5 div4 vss sky130_fd_pr__res_high_po_0p35 l=18
XR12 div50 div49 vss sky130_fd_pr__res_high_po_0p35 l=18
XR13 div51 div50 vss sky130_fd_pr__res_high_po_0p35 l=18
XR14 div6 div5 vss sky130_fd_pr__res_high_po_0p35 l=18
XR15 div52 div51 vss sky130_fd_pr__res_high_po_0p35 l=18
XR16 div7 div6 vss sky130_fd_pr__res_high_po_0p35 l=18
XR17 div53 div52 vss sky130_fd_pr__res_high_po_0p35 l=18
XR18 div8 div7 vss sky130_fd_pr__res_high_po_0p35 l=18
XR19 div54 div53 vss sky130_fd_pr__res_high_po_0p35 l=18
XR20 div55 div54 vss sky130_fd_pr__res_high_po_0p35 l=18
XR21 div9 div8 vss sky130_fd_pr__res_high_po_0p35 l=18
XR22 div56 div55 vss sky130_fd_pr__res_high_po_0p35 l=18
XR23 div10 div9 vss sky130_fd_pr__res_high_po_0p35 l=18
XR24 div57 div56 vss sky130_fd_pr__res_high_po_0p35 l=18
XR25 div58 div57 vss sky130_fd_pr__res_high_po_0p35 l=18
XR26 div11 div10 vss sky130_fd_pr__res_high_po_0p35 l=18
XR27 div59 div58 vss sky130_fd_pr__res_high_po_0p35 l=18
XR28 div12 div11 vss sky130_fd_pr__res_high_po_0p35 l=18
XR29 div60 div59 vss sky130_fd_pr__res_high_po_0p35 l=18
XR30 div13 div12 vss sky130_fd_pr__res_high_po_0p35 l=18
XR31 div61 div60 vss sky130_fd_pr__res_high_po_0p35 l=18
XR32 div62 div61 vss sky130_fd_pr__res_high_po_0p35 l=18
XR33 div14 div13 vss sky130_fd_pr__res_high_po_0p35 l=18
XR34 div63 div62 vss sky130_fd_pr__res_high_po_0p35 l=18
XR35 div15 div14 vss sky130_fd_pr__res_high_po_0p35 l=18
XR36 div64 div63 vss sky130_fd_pr__res_high_po_0p35 l=18
XR37 div16 div15 vss sky130_fd_pr__res_high_po_0p35 l=18
XR38 div65 div64 vss sky130_fd_pr__res_high_po_0p35 l=18
XR39 div66 div65 vss sky130_fd_pr__res_high_po_0p35 l=18
XR40 div17 div16 vss sky130_fd_pr__res_high_po_0p35 l=18
XR41 div67 div66 vss sky130_fd_pr__res_high_po_0p35 l=18
XR42 div18 div17 vss sky130_fd_pr__res_high_po_0p35 l=18
XR43 div68 div67 vss sky130_fd_pr__res_high_po_0p35 l=18
XR44 div69 div68 vss sky130_fd_pr__res_high_po_0p35 l=18
XR45 div19 div18 vss sky130_fd_pr__res_high_po_0p35 l=18
XR46 div70 div69 vss sky130_fd_pr__res_high_po_0p35 l=18
XR47 div20 div19 vss sky130_fd_pr__res_high_po_0p35 l=18
XR48 div71 div70 vss sky130_fd_pr__res_high_po_0p35 l=18
XR49 div21 div20 vss sky130_fd_pr__res_high_po_0p35 l=18
XR50 div72 div71 vss sky130_fd_pr__res_high_po_0p35 l=18
XR51 div103 upper vss sky130_fd_pr__res_high_po_0p35 l=18
XR52 div22 div21 vss sky130_fd_pr__res_high_po_0p35 l=18
XR53 div73 div72 vss sky130_fd_pr__res_high_po_0p35 l=18
XR54 top div103 vss sky130_fd_pr__res_high_po_0p35 l=18
XR55 div74 div73 vss sky130_fd_pr__res_high_po_0p35 l=18
XR56 div23 div22 vss sky130_fd_pr__res_high_po_0p35 l=18
XR57 div75 div74 vss sky130_fd_pr__res_high_po_0p35 l=18
XR58 div24 div23 vss sky130_fd_pr__res_high_po_0p35 l=18
XR59 div76 div75 vss sky130_fd_pr__res_high_po_0p35 l=18
XR60 div25 div24 vss sky130_fd_pr__res_high_po_0p35 l=18
XR61 div77 div76 vss sky130_fd_pr__res_high_po_0p35 l=18
XR62 div78 div77 vss sky130_fd_pr__res_high_po_0p35 l=18
XR63 div26 div25 vss sky130_fd_pr__res_high_po_0p35 l=18
XR64 div79 div78 vss sky130_fd_pr__res_high_po_0p35 l=18
XR65 div27 div26 vss sky130_fd_pr__res_high_po_0p35 l=18
XR66 div80 div79 vss sky130_fd_pr__res_high_po_0p35 l=18
XR67 div81 div80 vss sky130_fd_pr__res_high_po_0p35 l=18
XR68 div28 div27 vss sky130_fd_pr__res_high_po_0p35 l=18
XR69 div82 div81 vss sky130_fd_pr__res_high_po_0p35 l=18
XR70 div29 div28 vss sky130_fd_pr__res_high_po_0p35 l=18
XR71 div83 div82 vss sky130_fd_pr__res_high_po_0p35 l=18
XR72 div30 div29 vss sky130_fd_pr__res_high_po_0p35 l=18
XR73 div84 div83 vss sky130_fd_pr__res_high_po_0p35 l=18
XR74 div85 div84 vss sky130_fd_pr__res_high_po_0p35 l=18
XR75 div31 div30 vss sky130_fd_pr__res_high_po_0p35 l=18
XR76 div86 div85 vss sky130_fd_pr__res_high_po_0p35 l=18
XR77 div32 div31 vss sky130_fd_pr__res_high_po_0p35 l=18
XR78 div87 div86 vss sky130_fd_pr__res_high_po_0p35 l=18
XR79 div33 div32 vss sky130_fd_pr__res_high_po_0p35 l=18
XR80 div88 div87 vss sky130_fd_pr__res_high_po_0p35 l=18
XR81 div89 div88 vss sky130_fd_pr__res_high_po_0p35 l=18
XR82 div34 div33 vss sky130_fd_pr__res_high_po_0p35 l=18
XR83 div90 div89 vss sky130_fd_pr__res_high_po_0p35 l=18
XR84 div35 div34 vss sky130_fd_pr__res_high_po_0p35 l=18
XR85 div91 div90 vss sky130_fd_pr__res_high_po_0p35 l=18
XR86 div92 div91 vss sky130_fd_pr__res_high_po_0p35 l=18
XR87 div36 div35 vss sky130_fd_pr__res_high_po_0p35 l=18
XR88 div93 div92 vss sky130_fd_pr__res_high_po_0p35 l=18
XR89 div37 div36 vss sky130_fd_pr__res_high_po_0p35 l=18
XR90 div94 div93 vss sky130_fd_pr__res_high_po_0p35 l=18
XR91 div38 div37 vss sky130_fd_pr__res_high_po_0p35 l=18
XR92 div95 div94 vss sky130_fd_pr__res_high_po_0p35 l=18
XR93 div96 div95 vss sky130_fd_pr__res_high_po_0p35 l=18
XR94 div39 div38 vss sky130_fd_pr__res_high_po_0p35 l=18
XR95 div97 div96 vss sky130_fd_pr__res_high_po_0p35 l=18
XR96 div40 div39 vss sky130_fd_pr__res_high_po_0p35 l=18
XR97 div98 div97 vss sky130_fd_pr__res_high_po_0p35 l=18
XR98 div99 div98 vss sky130_fd_pr__res_high_po_0p35 l=18
XR99 div41 div40 vss sky130_fd_pr__res_high_po_0p35 l=18
XR100 div100 div99 vss sky130_fd_pr__res_high_po_0p35 l=18
XR101 div42 div41 vss sky130_fd_pr__res_high_po_0p35 l=18
XR102 div101 div100 vss sky130_fd_pr__res_high_po_0p35 l=18
XR103 tap div42 vss sky130_fd_pr__res_high_po_0p35 l=18
XR104 upper div101 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF14 ref13 ref14 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF15 ref14 ref15 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF16 ref15 ref16 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF17 ref16 ref17 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF18 ref17 ref18 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF19 ref18 ref19 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF20 ref19 ref20 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF21 ref20 ref21 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF22 ref21 ref22 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF23 ref22 ref23 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF24 ref23 ref24 vss sky130_fd_pr__res_high_po_0p35 l=18
XRF25 ref24 vref_filtered vss sky130_fd_pr__res_high_po_0p35 l=18

* divider compensation, 200 and 145 fF against the 59 and 43 units
* the drawn tap carries about 130 fF more to vss (wiring, keeper and pair gates) and 15 fF
* more to upper, and the two capacitors are sized with it so that a vdd step moves the tap
* at once by the resistive ratio. with 280 fF the tap first moved 82 % of the way, which
* halved the comparator's overdrive for a few hundred ns.
* the upper capacitor sits on upper, the node that the hysteresis switch moves, so the tap
* steps at once when a decision lands and the comparator cannot chatter on supply ripple
XCT1 upper tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT2 tap vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* bias input and tail, 3 times ib
* the tail sets the response, 1.5 uA a side at the trip for under 100 ns at 20 mV overdrive
XMPB ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT tail ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBD ib pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference input filter
* the tail steps when the bias wakes on a supply ramp, and only equal source impedances on
* both gates keep that step common-mode. the 25 units in the row match the 25 units that
* the tap sees, and 415 fF with the 48 fF of its wiring matches the tap's whole capacitance.
XCR vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4

* input pair, wells on the tail
* 32 um2 each for offset, since 1 mV at the input is 2.4 mV of trip
XM1 pair_left tap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 pair_right vref_filtered tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascodes, gates on the divider at a quarter of vdd
* they keep the load swing off the pair's drains, whose Miller charge on the 470 kohm tap
* took away half of a 20 mV overdrive. a W/L of 8, as in the pair, keeps them in weak inversion.
XMC1 left div26 pair_left tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 right div26 pair_right tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode loads
* minimum width and l of 6 run them in strong inversion, where a threshold mismatch moves
* the current ratio least for the area. They hold no state, so neither node has to slew
* through a dead zone before the output can move.
XM3 left left vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM4 right right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNR right absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output stage, the decision node
* sense is pulled up by twice the right-hand current and down by twice the left-hand one,
* so it trips where the pair balances and stays low whenever the pair carries no current.
* copies are whole load units so the ratios hold at every corner. xm9 is one unit, so the
* mirror carries the right-hand current, and xm11 takes two pmos units back. l of 4 on the
* pmos mirror holds its share of the trip spread to a few mV, l of 1 gave 37 mV sigma.
* the mirror once carried half the right-hand current in four units of w 0.42, and once drawn
* its slow node fed the wiring's coupling from sense back into xm11, for 121 ns at ss_cold.
* the full current costs a quarter of the tail. the pmos units are twice as wide, at the old
* current density, because at w 0.42 xm10's drop left xm9 so little headroom at ff_hot that
* the hysteresis fell to 47 mV.
XM9 mirror right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM11 sense mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=4 m=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8 sense left vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 m=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPM mirror pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNS sense absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* keeper, on while sense is low
* three long devices gated by the tap hold it to tens of nA at the trip. They keep sense
* low while the pair is starved on a supply ramp, when sense would otherwise follow the
* wells at vdd
XMK1 keep sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK2 sense tap keep2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK3 keep2 tap keep3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMK4 keep3 tap keep vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output buffer, minimum size
XMP12 sense_n sense vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMN12 sense_n sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP13 bod_ok sense_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN13 bod_ok sense_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference sense, absent high while vref lies under about 0.6 to 0.9 V
* absent is set in power-down and cleared only once the vref nmos sinks its load, so vref
* sees a gate alone and nothing flows in power-down. while it is set, xmnr and xmns hold the
* hysteresis state and sense low, so bod_ok stays low and must be decided afresh.
* loads, 0.2 uA at a fifth of the bias input's w/l, and 0.1 uA more while absent is set for
* about 30 mV of hysteresis
XMV1 absent ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV2 extra ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV3 absent present extra vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vref nmos, 2 um wide so that it sinks 0.2 uA at 0.64 to 0.91 V, clear of the 1.2 V reference
* and of the 0.45 to 0.75 V below which the trips stop following vref
XMV4 absent vref foot vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-down switches, the foot wide enough to move the level by under 10 mV
XMV5 foot armed vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 absent pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* release delay
* the foot turns on only once a 0.2 uA copy of ib has charged 100 fF past its threshold, so
* absent holds sense low until the tap and the filtered reference have recovered from the
* release. without it bod_ok pulsed high for about 25 ns on release in a sixth of the ff_hot
* samples. once charged, armed sits at vdd and draws nothing.
XMV9 armed ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV10 armed pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCA armed vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* output inverter, minimum size
XMV7 present absent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV8 present absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends goose_bod
