.subckt goose_bod vref ib pd bod_ok vdd vss

* power-down inverter, minimum size
XMPI pd_n pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNI pd_n pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider, 12 segments with the tap 5 up from vss
* 1.9 Mohm draws 1.7 uA at 3.3 V, and the switch drops under 0.1 % of vdd
XMPD top pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR12 upper d11 vss sky130_fd_pr__res_high_po_0p35 l=137

* hysteresis, a segment share shorted while bod_ok is high
* the trips are 1.2 V times 11.85 and 12.09 over 5, about 2.845 and 2.90 V, so the 56 mV
* window follows the resistor ratio at every corner and temperature. w of 4 keeps the switch
* under 3 % of the 37 kohm that it shorts.
XRH top upper vss sky130_fd_pr__res_high_po_0p35 l=37
XMH top sense_n upper vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR11 d11 d10 vss sky130_fd_pr__res_high_po_0p35 l=160
XR10 d10 d9 vss sky130_fd_pr__res_high_po_0p35 l=160
XR9 d9 d8 vss sky130_fd_pr__res_high_po_0p35 l=160
XR8 d8 d7 vss sky130_fd_pr__res_high_po_0p35 l=160
XR7 d7 d6 vss sky130_fd_pr__res_high_po_0p35 l=160
XR6 d6 tap vss sky130_fd_pr__res_high_po_0p35 l=160
XR5 tap d4 vss sky130_fd_pr__res_high_po_0p35 l=160
XR4 d4 d3 vss sky130_fd_pr__res_high_po_0p35 l=160
XR3 d3 d2 vss sky130_fd_pr__res_high_po_0p35 l=160
XR2 d2 d1 vss sky130_fd_pr__res_high_po_0p35 l=160
XR1 d1 vss vss sky130_fd_pr__res_high_po_0p35 l=160
XMNT tap pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* divider compensation, 200 and 280 fF in the 7 to 5 ratio of the resistors
* the tap follows a vdd step at once instead of over the divider's 50 ns time constant
XCT1 top tap sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCT2 tap vss sky130_fd_pr__cap_mim_m3_1 w=11.8 l=11.8

* bias input and tail, 3 times ib
* the tail sets the response, 1.5 uA a side at the trip for under 100 ns at 20 mV overdrive
XMPB ib ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPT tail ib vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPBD ib pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* reference input resistance, equal to the divider's at the tap
* the tail steps when the bias wakes on a supply ramp, and only equal source
* resistances on both gates keep that step common-mode
XRF1 vref vref1 vss sky130_fd_pr__res_high_po_0p35 l=160
XRF2 vref1 vref2 vss sky130_fd_pr__res_high_po_0p35 l=160
XRF3 vref2 vref_filtered vss sky130_fd_pr__res_high_po_0p35 l=160
* 480 fF, the tap's two capacitors together, so that the step stays common-mode
XCR vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* input pair, wells on the tail
* 32 um2 each for offset, since 1 mV at the input is 2.4 mV of trip
XM1 pair_left tap tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM2 pair_right vref_filtered tail tail sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascodes, gates on the divider at a quarter of vdd
* they keep the latch swing off the pair's drains, whose Miller charge on the 460 kohm tap
* took away half of a 20 mV overdrive. a W/L of 8, as in the pair, keeps them in weak inversion.
XMC1 left d3 pair_left tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 right d3 pair_right tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* copies are whole load units so the ratios hold at every corner. xm9 is twice as long,
* which keeps its branch at half the tail, and xm11 takes four units back. l of 4 on the
* pmos mirror holds its share of the trip spread to a few mV, l of 1 gave 37 mV sigma.
XM9 mirror right vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=12 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM10 mirror mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM11 sense mirror vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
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
XMV5 foot pd_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMV6 absent pd_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* output inverter, minimum size
XMV7 present absent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMV8 present absent vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated wire load
C1 tap vss 10f
* estimated wire load
C2 vref_filtered vss 10f
* estimated wire load
C3 tail vss 5f
* estimated wire load
C4 left vss 3f
* estimated wire load
C5 right vss 3f
* estimated wire load
C10 d3 vss 3f
* estimated wire load
C6 sense vss 3f
* estimated wire load
C7 bod_ok vss 5f
* estimated wire load
C8 ib vss 5f
* estimated wire load
C9 absent vss 2f
* estimated wire load
C11 present vss 2f
* estimated wire load
C12 upper vss 3f
* estimated wire load
C13 mirror vss 3f

.ends goose_bod
