Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is in the tree.
Entries above the layout section are from the schematic of every block. Later entries are from
``signoff sim signoff/goose.toml BENCH`` with goose_driver extracted from its layout (capacitance only)
and every other block as schematic, unless they say otherwise. Where an entry names no bench, the
figure was measured by a deck that is not kept in the project.

Driver
------

Avalanche blip when the TG opens
   The first quench figures read about 39 ns at every corner. The edge of the switch NMOS pulled charge
   off the anode as it opened, and nothing put it back, so the isolated anode dropped about 110 mV and
   the emitter fired a 40 uA spike. Opening the NMOS first still left a 10 to 50 mV dip, and a half-width
   dummy was too small and too late when driven from the switch gate. The NMOS now opens first and the
   PMOS last, and a full-width NMOS dummy with drain and source on the anode is driven from the earlier
   ``close`` node, so its charge lands ahead of the switch's. The blip is now 3.6 uA at ss_cold.

Dead time too short
   The break-before-make gaps measured 0.35 and 0.39 ns against the 0.5 to 1.5 ns budget. A long-channel
   inverter pair in each feedback path gives 0.66 to 0.86 ns, and the reset PMOS now also waits for the
   delayed open sense.

Keeper too strong
   One minimum PMOS at L = 20 um, the longest the models accept, passes 1.6 uA. The keeper is a stack of
   16 such devices, which gives 71 to 104 nA over the corners.

Layout of the driver
--------------------

Charge over the ceiling after extraction
   The schematic carried a 90 fF wire estimate on the anode, and the drawn anode has a few fF of wire.
   Extracted, Cp fell to 98 to 104 fF and the charge rose to 4.429 pC at ss with 125 C, over the
   4.4 pC ceiling. The MIM unit went from 15.46 to 15.15 um, which leaves 4.238 pC at ss with 125 C
   and 3.157 pC at ff with -40 C, equal margins at both ends (``signoff sim signoff/goose_driver.toml
   pulse --at temp=-40,125``).

MIM top plate not seen as a shield
   The first extraction gave 99 fF from sw to vss, because Magic counts met4 over the MIM units as
   coupling to the bottom plate. The top plates are now joined by via3 clusters at each unit's inner
   corner and one met4 square in the middle, which gives about 10 fF.

Cs over its budget
   With sw on the outer diffusions of the switch transistors, Cs read 61 to 62 fF against 60 fF. The
   anode now takes the outer diffusions of both switch transistors, so Cs is 55 to 56 fF and Cp gains
   about 6 fF (parasitics bench).

Capacitance bench reading negative
   With three AC test currents on one driver, the anode current reached sw through the open switch and
   Cs read negative at low frequency. Each test current has its own driver instance.

Layout fault build failing
   The script first took the net order of its first strip from a fixed list, so the planted fault made
   the script fail instead of drawing a wrong net, which is no catch. The order now comes from the
   strip's pins.

Tap arguments swapped
   A swapped argument order drew implant and well shapes over most of the cell. DRC refused it.

Bias
----

False slow settling of the bias current
   With trapezoidal integration the current through the zero-volt sense source rang and seemed to
   decay from 1.02 to 0.91 uA over 6 us. The bod and startup benches use Gear integration.

Long devices without a model
   L = 50 and 100 um gave "could not find a valid modelname", because the kit's models stop at
   L = 20 um. Long devices are series stacks of L = 20 um devices.

Late start on a slow power-up
   The first start-up kicked once after pd, and its own sense ended it. The sense was a PMOS copy that
   the kick turned on as it pulled pgate down, so on the 10 us ramp at cold corners the kick ended at
   1.6 to 1.8 V of vdd with only pA in the core, and the core built up only at 10.6 us at ss_cold and 13
   to 15 us at fs with -40 C. A leak on the sense node, a four times wider copy, a level-sensitive kick
   with a weak pull-up and a trickle into ngate helped too little (9.7 us at ss_cold at best). The
   start-up now re-arms. An eleven-device PMOS stack trickles 0.10 to 0.25 uA into a sense node with
   50 fF to vdd, and an NMOS copy of the core current holds sense low while the core runs. Once the
   copy stays under the trickle for 0.5 to 1 us, the kick fires again (see the next entry). Power-down presets sense high, so
   the kick fires at once on release, and the capacitor to vdd keeps it on from the start of a ramp.
   The bias is now within 10 % of its settled current from vdd 1.49 to 2.12 V on the 10 and 100 us
   ramps at the three corners of goose.toml and at fs and sf with -40 C (bias_ramp bench), where fs
   with -40 C read 3.0 and 2.78 V before.

Spread of the re-arm delay
   The first start-up that re-armed timed the re-arm with its MOS trickle charging 50 fF of MIM. The
   delay spread 3.7 times over the corners, from 0.42 us at ff with -40 C and 3.6 V to 1.55 us at ss
   with 125 C and 3.0 V, because mobility takes the trickle down about 1.9 times from -40 to 125 C,
   the trickle rises 1.65 times from 3.0 to 3.6 V, and the MIM corner adds 12 %. A gate-oxide capacitor
   in place of the MIM (2.84 times) and detectors on the NMOS or PMOS threshold (2.78 to 2.95 times)
   helped too little, because without a reference a cancelled mobility costs vdd sensitivity. The sense
   node now only detects the stop, with 8 fF and an inverter that trips near 1 V, and a 1 Mohm
   res_high_po charging a 0.65 pF gate-oxide PMOS capacitor sets the delay. A MIM there moved with the
   resistor's corner (1.55 times from those corners alone). The delay is 0.53 to 0.96 us at the eleven
   corners of goose.toml and the crossed-corner configuration, at 3.0 and 3.6 V (a private deck of bias
   and detector with the core stopped through a switch on ngate).

Legal supply step
   vdd stepping from 3.6 to 3.0 V in 10 ns takes the bias current below half of its settled value for 9
   to 79 ns, and the kick stays off (sense peaks at 0.39 to 0.48 V). On the step back up the current
   peaks at up to 3.4 times its settled value, against 3.0 times with the first start-up, because sense
   couples through the copy's gate-drain capacitance. The dip bench steps vdd both ways mid-burst at
   every corner with no error.

Bias current lower once drawn in fingers
   The first drawing of goose_bias kept the 120 um core resistor, as six units of l = 20, and drew
   XMN2 (w = 16) and XMN3 (w = 8) as fingers of XMN1's 4 um. Extracted, ib fell to 0.652 uA at ss_cold
   and 0.917 uA at tt, and the comparator's falling response reached 107 ns at ss_cold. A w = 16 device
   and a w = 4 device fall in different size ranges of the kit's models, so the schematic's 1 : 4 pair
   was not the drawn one, and the six units' contacts cost about 4 % more. The schematic now writes the
   fingers (w = 4, m = 4 and m = 2), so it gives the extracted current, and the units are l = 17, 102 um
   in all, which restores 94 ns at ss_cold (``signoff sim signoff/goose.toml bod_response``, extracted
   bias). ib rises 17 % at ff_hot, to 1.59 uA.

Brown-out detector
------------------

Hysteresis too wide and too spread
   The first loads ran in weak inversion, which gave 90 mV of hysteresis and a 9.5 mV spread of the trip
   over mismatch. Minimum-width long loads in strong inversion (0.42/6, cross pair 0.54/6) give 49 to
   72 mV and a trip sigma of 8.4 mV at tt.

bod_ok high at 2.58 V on a 10 us ramp
   Two causes were found at tt. When the bias woke, the tail step coupled through the pair's gate
   capacitance into the high-impedance divider tap (+0.18 V), while vref behind its source impedance
   barely moved. An equal 480 kohm of res_high_po now sits in series with vref inside goose_bod, so the
   step is common-mode. While the pair was starved, its sense node floated up with the n-wells to about
   0.4 vdd. A keeper that is on only while sense is low, limited by the tap current, an 8 fF MIM on sense
   and a pull-down copy slightly stronger than the pull-up copy now hold it low.

Comparator current over budget
   The output branch copied 1.26 times the right-hand current, for 3.2 uA in all. A long mirror device
   with a 16 to 1 PMOS mirror after it brings the comparator to 1.77 uA at tt.

Trip error from the bench ramp
   At 5 mV/us each trip read 2 to 3 mV outward and the hysteresis 5 to 12 mV wide, because the latch
   slows near its flip. The bod bench ramps at 0.25 mV/us across both trip windows.

Comparator response slower than the plan's budget
   At 20 mV overdrive the first comparator responded in 358 ns falling and 610 ns rising at tt
   (bod_response bench). The latch swing coupled back through the pair onto the 460 kohm tap and took
   about half of the overdrive away, so PMOS cascodes with their gates on the divider were put between
   the pair and the latch, and capacitors across the divider (200 fF above the tap, 280 fF below) and
   480 fF on the filtered reference keep steps common-mode. A smaller output mirror gave 173 to 264 ns
   falling and 343 to 466 ns rising over the corners, and a 320 kohm resistor under the cross pair
   reached 110/172 ns at tt but let the hysteresis fall to 2 mV in one sample at ff with -40 C. The
   comparator now has plain diode loads and takes its hysteresis from the divider. A PMOS driven by the
   inverted output shorts two units at the top of the divider while bod_ok is high, the output node is
   pulled up by twice the right-hand current and down by twice the left-hand one, built from whole load
   units, and the tail is 3 uA. The response is 74.6 to 91.5 ns falling and 64.8 to 81.2 ns rising
   over the three corners. Output mirrors of unequal device shapes first put both trips 80 mV high, and
   a PMOS mirror at l of 1 gave a trip sigma of 37 mV, so the mirrors are whole units at l of 4.

Chatter on supply ripple
   The upper compensation capacitor first tied the tap to the top of the divider, so a decision reached
   the tap only through the divider, about 260 ns, and the diode loads do not regenerate meanwhile. A
   4 MHz ripple of 50 mV peak to peak on a slow sweep gave five edges of bod_ok and ok on the rising
   sweep (tt). The capacitor now sits on the node that the hysteresis switch moves, and the bod_ripple
   bench sees one edge each way at every corner.

Hysteresis at the edge of its budget
   Built from l = 20 units with 40 under the tap, the ratio gives 60 mV and the runs gave 58.6 to
   60.2 mV. With 45 units under the tap it was 52.1 mV, and 50.7 mV at ff_hot over mismatch. The
   divider now has 43 units of l = 18 under the tap, 59 above it and a hysteresis piece of two, for
   trips of 2.847 and 2.902 V by ratio and 53.3 to 57.1 mV over 90 samples (bod bench).

bod_ok pulse on release
   Started from power-down, the tail step kicked the filtered reference up by about 0.27 V while the
   tap was still recovering, the diode loads flooded, and bod_ok pulsed high for about 25 ns in a sixth
   of the ff_hot samples, so the bod bench read a trip of 3.6 V. The foot of the reference sense now
   waits for a 0.2 uA copy of ib to charge 100 fF, so the sense holds the output low through the
   transient. Release to bod_ok takes up to 0.13 us longer at ss_cold (0.77 to 1.07 us).

Operating point of the brown-out benches
   With pd low at time 0 the operating point of the bod bench needed gmin stepping, which ngspice falls
   back to without a stop. The bod, bod_response and bod_ripple benches hold pd high at time 0 and
   release it at 1 us.

Comparator current at ff_hot
   The comparator draws 4.17 uA at tt and 3.65 uA at ss_cold besides its divider, but 5.82 uA at
   ff_hot against the plan's 5 uA, because its current is about 4.2 times ib and ib is 1.76 times
   larger at ff_hot than at ss_cold, while the response sets the tail at ss_cold. A tail of 2.5 times
   ib gave 4.99 uA and a falling response of 101.3 ns at ss_cold, 2.75 times ib gave 5.40 uA, and
   2.75 times ib with a quarter-current output mirror gave 4.58 uA but 148 and 118 ns. None is adopted,
   and the figure is on the list of open items. The enabled idle current at tt is 7.86 uA against the
   plan's 9 uA.

Rising trip late on the 10 us ramp
   ok rose at 3.023 V at tt on the ramp bench, 0.11 V above the rising trip, and at ss_cold only once
   vdd had stopped at 3.0 V. The latch of the first comparator lagged 100 to 300 ns on the 0.33 V/us
   ramp, and at cold corners the bias started late. The comparator with diode loads brought it to
   2.946 V at tt and 2.948 V at ff_hot, but at ss_cold ok still rose only at 3.000 V, because the
   start-up let go at a vdd of about 1.5 V, before the core could run at -40 C. With the start-up that
   re-arms, ok rises at 2.950 to 2.952 V at the three corners (CI run), and at 2.946 and 2.951 V at
   fs and sf with -40 C (crossed-corner configuration, schematic driver).

Collapse not seen by a starved comparator
   On a fall of vdd from 3.3 to 1.0 V in 200 ns ok and ready stayed high for the whole 2 us, because
   the comparator starves before it decides. goose_ctrl now has a detector that needs no bias: vdd
   against two PMOS thresholds, with 32 fF to vdd for fast falls and an output stage on vddl. It trips
   at 1.38 to 2.24 V falling and releases at 1.44 to 2.44 V rising over seven corners, at least
   0.56 V under the legal 3.0 V. A latch keeps ok low after a collapse until bod_ok has gone low,
   because a starved comparator still holds bod_ok high when vdd returns. ready falls 133 to 168 ns
   after vdd passes 2.95 V (collapse bench). A first draft, a vddl inverter against a PMOS and NMOS
   stack, moved one to one with vddl and tripped at 3.19 V at fs with -40 C and vddl 1.98 V. Without
   the coupling capacitor a 200 ns fall was caught only near 0 V. A static replica drew 72 to 226 nA.
   Falls in 200 ns to 1.45 to 1.65 V at ss_cold still took 221 to 278 ns (a deck that is not kept),
   and the next entries close that.

Collapse seen late at mid depths
   On a fast fall the node good follows vdd through its capacitor, so the gate-grounded PMOS dropped
   out and the trip became one diode drop plus the threshold of the vddl stage, 1.4 to 1.9 V, below
   where the comparator starves. A fall to 1.8 V in 50 ns kept ready high 218 ns at tt and 378 ns at
   ss_cold, and at 0.6 V nothing pulled ok down, so ready kept its charge for 1067 ns at ss_cold
   (collapse_levels bench, first version). Two PMOS diodes now set the trip at any fall rate (1.43 to
   2.73 V falling over nine corners and both ends of vddl), the capacitor to vdd is 128 fF, and the
   collapse flag on vddl pulls ok low through a 2 um NMOS that needs nothing from vdd. ready falls 28 to
   164 ns after the trip at every depth and corner of the collapse_levels rows.

Diode length against the collapse latch
   Diodes of l = 0.7 lifted the trip at the hot corners but released at 2.89 V at ss_cold with vddl
   1.98 V, above the comparator's lowest rising trip, so a comparator that rises first would find the
   latch still set and hold ok low for good. l = 0.5 releases at 2.75 V at most, 0.10 V under that
   trip. Falls in 50 ns to 1.6 to 2.2 V at ff_hot are left to the comparator (up to 184 ns), and at ff
   with -40 C a fall to 2.2 V takes 255 ns. A 288 fF coupling capacitor (207 ns) and a current-limited
   collapse stage (trip moved from 2.81 to 3.02 V at ss_cold) were tried and not adopted. The crossed
   corner is on the list of open items.

vddl moves the collapse stage
   Both devices of the collapse stage are in weak inversion at its threshold at cold corners, so vddl
   from 1.62 to 1.98 V moves the trip by about 0.2 V. A current-limited pull-up made it worse, because
   the input PMOS stays in weak inversion.

ready back early on a fast return
   On a return from 1.0 V in 50 ns at tt, the unbiased comparator drove bod_ok high for about 20 ns at
   vdd 2.3 to 3.1 V after the collapse latch had let go, and ready rose at 2.47 V. A copy of the collapse
   flag (a weak pull-up into 40 fF) clears about 100 ns after the flag and holds ok low over it.

Coarse step fakes a switch closure
   With a 10 ns maximum step the switch gate showed a 50 ns rise to vdd at the end of a 50 ns fall,
   which finer steps do not show. collapse_levels runs at 4 ns.

Reference returning under the sleep controller
   With pd released two clocks after vref_ok, ready was high 595 to 675 ns at vdd 2.7 V, because the
   comparator sees vref through its filter. The sleep controller now waits 128 clocks (1.6 us) of
   vref_ok, and driven through it the vref_return bench gives no ready and no packet at every corner.
   The wake bench moved its power-down and data edges by 0.8 us to keep its three wakes.

Reference absent
   With vref at 0 V the divider tap always beat the reference input of the pair, so bod_ok was high at
   any vdd and the macro became ready 64 ns after pd was released (tt). The parameter runs of the model
   found it. goose_bod now has a reference sense: an NMOS gated by vref pulls against a 0.2 uA copy of
   ib, with 0.1 uA more while the sense is set for about 30 mV of hysteresis. It is set in power-down,
   and while it is set it holds the hysteresis state and the comparator output low, so bod_ok must be
   decided afresh. The levels are 0.79/0.82 V at tt, 0.91/0.94 V at ss_cold and 0.64/0.67 V at ff_hot,
   above the 0.60, 0.75 and 0.45 V below which the falling trip stops following vref. The enabled idle
   current rose from 5.46 to 5.75 uA (tt).

Reference sense slowing the comparator
   The first sense had separate 1 um pull-downs on the comparator's right node and its output, and their
   junctions slowed the response by 1 to 6 ns (472.2 against 465.7 ns rising at ss_cold). The existing
   power-down pull-downs are now gated by the sense instead, which keeps the power-down reset because the
   sense is set in power-down.

Reference sense read low on a fast edge
   At small overdrive the 0.2 uA load moves the sense node slowly, so a 100 ns vref edge reads the
   falling level 40 to 50 mV low (0.755 against 0.791 V at tt). The rows on the levels take them from a
   0.02 V/us block run inside the model bench.

Response after extraction
   Drawn and extracted, the comparator answered 20 mV of overdrive in 177 ns falling and 144 ns rising
   at tt against 63 and 59 ns on the schematic. Removing the extracted capacitance one group at a time
   (``signoff extract signoff/goose_bod.toml``, scratch decks of bod_response) gave 54 and 52 ns with no
   wiring at all. sense, which the small copies slew, cost most: its 14 fF of wiring alone took the
   response from 80 to 169 ns, and 2 fF of coupling from sense into mirror and left cost about 37 ns,
   because the slow mirror node feeds it back through the copies. mirror's 24 fF cost about 30 ns, and
   the tap, with about 130 fF more to vss than to upper, first moved only 82 % of a vdd step (13 to
   26 ns). The sense drains and gates now sit together beside the loads, sense runs two empty tracks
   clear of every other net, the mirror trunk drops straight onto its device, and XCT2 is 145 fF (was
   280) and XCR 415 fF (was 480), so the capacitive division at the tap equals the resistive one with
   the wiring counted. Layout alone reached 121 ns at ss_cold. The mirror branch now carries the whole
   right-hand current in units of w = 0.84, about a quarter of the tail more, which gives 86 and 79 ns
   at tt and 96 and 84 ns at ss_cold (``signoff sim signoff/goose.toml bod_response``). One diode unit
   of w = 0.42 at that current narrowed the hysteresis at ff_hot to 44.7 to 51.5 mV, and sense on met4
   was worse than on met2 (152 ns).

Reference sense slow once drawn
   The first CI run on the drawn blocks failed vref_loss at ss_cold: ready stayed up 214 ns after vref
   passed the sense's falling level, against 200 ns, and one interval of ready counted without vref.
   The node absent, which the reference sense pulls up with about 0.2 uA, carried 39 fF, 14 fF of it
   to armed and 9 fF to tap on the neighbouring tracks of the channel (29 to 47 ns before, with about
   5 fF estimated). absent now takes the middle track of both channels, past an empty one, and carries
   26 fF, which gives 169 ns at ss_cold (``signoff sim signoff/goose.toml vref_loss --corner ss_cold``).

Wrong bit after a slow dip
   With absent on the middle track, the second CI run of the drawn blocks gave one wrong bit among the
   first four after ready returned from the dip over 2 us at ss_cold (dip bench), where the first run,
   with absent beside armed and tap, gave none. absent now lies two tracks from sense_n (7 fF), which
   swings as bod_ok rises, and a kick through it into the reference sense is the suspect. It is not
   confirmed, and the row stands on the list of open items.

Thick-oxide marker short of the vss tap
   A check of the kit's rules outside signoff found hvi 130 nm past the right end of the detector's
   vss tap, against the 180 nm of diff/tap.22: the marker ended at the cell's bounding box, which the
   tap's psdm sets there. The marker now reaches 500 nm past the bounding box on the left and right,
   as in the other blocks. The extracted netlist is the same line for line, and the block's area is
   8,994 um2 (signoff's lvs figure in CI).

Level shifter
-------------

Input inverter leakage
   The 1.8 V input inverter leaked 206 nA from vddl at ff_hot with its input high, which is the steady
   state of the pd shifter in power-down. L = 0.5 um brings it to 30 pA or less. That slowed the ss_cold
   fall to 1.15 ns, so the PMOS was widened to 3 um, which gives 0.77 ns.

vddl return ahead of the shifters
   On a vddl return ok rose at 0.945 V, before the in shifter could switch, so the TG closed on a held
   anode and fired an uncommanded packet. A weakened replica shifter, built as a latch that draws no
   static current, now senses vddl and releases ok at 1.09 to 1.51 V over seven corners (1.40 V at
   ss_cold). While ok is low, two long PMOS force the in shifter to fire low and the rst shifter to hold
   high. The shifters are forced whenever ok is low, not only while vddl is lost, because goose_ctrl
   keeps its ports. On a slow fall the latch sets only below 0.57 to 0.98 V, which is on the list of
   open items.

ready floating on a vddl return
   At ss_cold ready followed vddl to about 0.82 V while vddl was near 0.8 V, because the output stage
   on vddl has no drive there, and the encoder sent six bits with ok low (vddl_loss bench). An NMOS
   gated from the vdd side now pulls ready low whenever ok is low.

Layout fault refused by LVS
   The loads of the shifter drawn as wide as its pull-downs, the planted fault that the charge row must
   catch, also breaks LVS, because the drawn sizes no longer match the schematic. The fault still
   counts, because its run fails the charge row at ss_cold as it did on the schematic.

vddl sense on a slow fall
   The replica latch set only once vddl was gone, so on a fall of vddl over 10 us packets went on down
   to 1.05 V at tt, and one frame at 1.05 V carried a wrong packet (vddl_loss bench, slow case). The
   sense is now a ratioed stage on vdd, a PMOS pull-up against an NMOS pull-down with both gates on
   vddl, whose output rises as vddl falls as well as falls as it returns. A first version with long
   stacks (20 um units) tripped at 0.8 to 1.2 V on a 10 us ramp against 1.52 V in DC, because the
   charge in those channels takes microseconds to move. With shorter stacks and an 8 fF capacitor from
   an inverter back onto the sense node, the gap between release and fall was 97 to 134 mV on 10 us
   ramps, because the capacitor loaded the node before the inverter switched. Without it, and with
   shorter stacks still, the schematic gap is 39 to 50 mV. Drawn, the node first carried 18 fF (the
   NOR's gates, long tracks, a wire beside the inverter output) and the extracted gap was 147 to 154 mV.
   The NOR now takes a buffered copy, the sense devices sit first in both rows on short wires, the pd
   switch is at the vdd end, and the tracks of the swinging inverter outputs lie away from the sense
   node, which gives 65 to 82 mV extracted (``signoff sim signoff/goose_ctrl.toml ctrl_vddl`` at the
   three corners and, through a scratch configuration, at ff, fs and sf with -40 C). The stage draws
   91 to 493 nA while enabled and nothing in power-down. Its trip rises about 0.37 V for each volt of
   vdd, so at sf with -40 C it releases at 1.249 V, where a shifter switches in 3.7 ns rather than 3 ns,
   and at fs with -40 C, vdd 3.6 V and vddl 1.62 V (a legal pair that no configuration runs) its static
   release is 1.601 V, 19 mV under the bottom of the vddl range. Both are open items.

Collapse latch set from the operating point
   With bod_ok high from time 0 the collapse latch of goose_ctrl powers up set and holds ok low, because
   the operating point sees vdd good and bod_ok high at once. The ctrl_vddl bench raises bod_ok at 0.5 us,
   after the latch has settled clear, as the comparator does after its decision.

Encoder in ngspice
------------------

Time step too small next to idle standard cells
   Decks with sky130_fd_sc_hd buffers on an otherwise idle vddl stopped with "timestep too small" at
   clock and d_cosim events. The idle cells draw about 17 pA, and right after a breakpoint Newton could
   not settle that current to the default 1 pA absolute tolerance. An ideal bridge output placed straight
   on a gate stalled too. Each output bridge now drives its net through 100 ohm. A deck of the encoder
   and idle buffers alone, with no macro, still needed ``abstol=1e-10``. The benches of the whole macro
   run with the default tolerance.

vlnggen with SystemVerilog sources
   vlnggen names its library after the first source ending in ``.v``, so with ``.sv`` sources it wrote a
   file called ``.so``, and it exits 0 when the build fails. The Makefile renames the library, and the
   rename fails when no library was written.

Redirects in a control block
   ``>`` and ``<`` inside a ``.control`` block were taken as file redirects and created stray files.
   Control blocks use ``gt`` and ``lt``.

Wake slower with the forced shifters
   Adding the force PMOS to the shifters moved ready at ss_cold from 0.71 to 0.98 us after pd, and the
   wake measurement refused a run in which VBIAS arrived before ready. VBIAS now ramps from 2 us in the
   wake bench.

Held clock and the encoder reset
   The slow dip first holds the encoder clock while it sweeps vdd across the trip. Verilator applies the
   asynchronous reset only on an edge, so the bench PRBS source stayed at zero and 15 errors were
   counted. The reset is released after the clock starts.

Measurements
------------

Frames counted from a cut take pulse
   The dip bench first reported four errors after recovery at tt. When ready fell, the encoder cleared
   a take pulse 2.5 ns after it had risen, before the clock edge that moves the PRBS source, and the
   measurement counted that stub as a frame, so every later bit was compared with the wrong source bit.
   A frame now needs a take pulse of at least three quarters of a clock.

Ramp decision taken from ready
   At ss_cold the ramp bench counted emitter forward current (VBIAS grounded) that began 0.1 ns before
   ready crossed half of vddl, with vdd already at 3.0 V. ok, the brown-out decision inside the macro,
   turns the reset PMOS on one gate delay ahead of the ready output stage, so that current follows the
   decision and is not early. Taking the decision from ok at half of vdd still left the current 50 ps
   ahead, because the reset gate responds to ok well below half of vdd. The measurement now takes the
   rising trip from ok passing 0.9 V, where the 5 V gates start to respond, with vdd at or above
   2.80 V, the lowest falling trip that the specification allows. Every rise of ok or ready below
   2.80 V counts as early, so a lower ok threshold only makes that side stricter.

Open in window at the end of the wake run
   The encoder keeps firing to the end of the wake run, so at ss_cold the run ended inside an in window
   and the measurement refused it. The wake measurement drops a window cut by the end of the run.

Packet during the VBIAS ramp
   A burst that starts as VBIAS passes 7.5 V while it still rises at 4 V/us keeps the emitter in
   avalanche, because CQ is charged at CQ dVBIAS/dt, about 7.5 uA, and the switch opening lifts that to
   10.4 uA for 0.1 ns, which the vbias_late measurement counted as a second packet of 0.35 fC. This is
   the emitter's behaviour, not a fault, and the sequencing asks for the first burst once VBIAS has
   settled. The vbias_late bench sends its burst after VBIAS has settled.

Frame in flight at a collapse
   The collapse measurement counted the frame in flight when VBIAS starts to fall as an unframed
   packet. That frame is now framed and not judged, and a test covers it.

ready up from the operating point
   The slow vddl case of the vddl_loss bench was refused as "ready is not up before vddl is lost",
   because with pd low from time 0 the operating point already has ready high and there is no rising
   edge. ready now counts as up when it is high at the loss.

Ripple over the hysteresis
   80 mV of ripple at 20 MHz gave one edge of ok each way on the 1 mV/us sweep at tt, but three edges
   at the falling trip on a 4 mV/us sweep (``signoff sim signoff/goose.toml bod_ripple --corner tt --at
   ripple=80m --at frequency=20meg --at slope=4``, schematic detector). The divider's compensation
   passes the ripple to the tap at every frequency, so above the hysteresis a single decision depends on
   the comparator's response and on the sweep. Only ripple under the hysteresis is held by a row; the
   cases over it are a record (``make ripple-record``).

Logic and model
---------------

Idle count from the release of pd
   The first sleep controller counted idle clocks from the release of pd. After a wake with no data, pd
   rose again after 0.8 us, before ready (up to 1.47 us at ss_cold), so the host never saw ready and could
   not apply VBIAS. Idle clocks now count only while the synchronised ready is high, so the macro sleeps
   IDLE_BITS bits after its first ready and stays enabled through a brown-out.

Flow slack without the derate
   The stock flow writes its stage SDC files without ``set_timing_derate``, so its own final slack has
   no 5 % derate. flow/slack.tcl times 6_final.odb with its SPEF again against the project's SDC, one
   library corner at a time, and the rows judge those slacks. The flow's repair itself runs without the
   derate.

Library corners of the flow
   The kit has no slow sky130_fd_sc_hd library at 1.62 V or 125 C. The slow corner is ss_100C_1v60,
   below the 1.62 V floor of vddl, and the fast corner ff_n40C_1v95.

DRC threads in the flow
   The kit's KLayout deck for the flow sets four threads, and the flow's ``make drc`` after an RTL change
   silently reruns the whole flow. flow/run.py uses a copy of the deck with two threads under build/flow
   and always starts from an empty build/flow.

Model charge low by 2 %
   Cp, CQ and R_TG first came from the small-signal method of the parasitics bench, with the switch held.
   Put through the charge equation they gave 3.594 pC at tt against 3.670 to 3.684 pC on the extracted
   driver, 1.8 to 2.6 % low over the corners, because the channel charge of the switch and the injection
   at its gate edges are not in a small-signal capacitance. The parameter runs now step between the
   states that a pulse starts and ends in. Cp comes from stepping the held anode from vdd to VBIAS - VBR,
   CQ from closing the switch onto an anode fed from VBIAS - VBR through the emitter resistance, and R_TG
   from the decay of that current. The model then agrees within 0.35 to 0.39 %.

Wake time read before pd's fall was recorded
   The model wrote the time of pd's fall in a block of its own and read it in the decision block, which
   also wakes on pd. When both woke on the same step, the wake depended on which block the simulator ran
   first, and a decision block run first would have used the previous fall and released ready after the
   rising response alone. The decision block now records pd's fall itself. tb/goose_tx_model_wake.sv
   releases pd on the same step as a change of vdd, after a 25 ns power-down too, and its test asks
   for ready after exactly the wake parameter (tests/test_model_wake.py). Icarus ran the old model in the
   safe order, so the test passes on both, and it guards the order from now on. Verilator does not run
   the model, which disables blocks by name.

Trip outside the bench ramp
   The brown-out bench ramps only across 2.80 to 2.95 V, so it cannot see a trip that a fault moves out of
   that window. The model's parameter runs first ramp at 10 mV/us down to 2.0 V, then at 0.25 mV/us across
   40 mV either side of each trip found, and a ramp that never decides is an error.

Wake bench too long
   The wake bench took 13 us of simulated time with the encoder, one of the longest runs of CI. With the
   wake by data through the sleep controller and IDLE_BITS of 2 in its wrapper it covers the three
   releases in 7.1 us.

Whole-macro bench at a 100 ps step
   A whole-macro deck at a 100 ps maximum step costs about 21 s for each microsecond, and the first
   vref_loss deck stopped at 3.0 us with a time step too small (tt). vref_loss runs at a 1 ns maximum step.
   Its charges agree with runs at 0.2 and 0.5 ns within 0.01 pC (tt and ff_hot).

Maximum step taken from the print step
   ngspice limits the time step to the print step of a tran line that names no maximum step, so most
   whole-macro benches ran at 50 or 100 ps throughout, mostly where nothing switches. prbs, ramp,
   ramp_vref, vddl_loss and vbias_late now name a 0.5 ns maximum step, and the collapse bench 100 ns.
   At tt the figures moved by 0.15 % at most (prbs energy 13.641 against 13.62 pJ, ramp trip 2.9502
   against 2.9503 V, vddl_loss unchanged), and each run took a third to a fifth of the CPU time. The
   pulse bench went from a 50 to a 100 ps step with its charges within 0.01 % at ss_cold, and now starts
   its bits at 50 ns instead of 200 ns. The PRBS bench ended 4.4 us after its sixteenth bit and now ends
   at 2.6 us.

Planted fault crashing the model bench
   With the brown-out divider tap moved up one segment, the trips fall near 2.4 V, so the model is
   already ready at vdd 2.7 V in the reference-return case of the model bench. That testbench waited for
   a rising edge of ready after vdd was back, saw none and stopped with a fatal error, and signoff
   rightly counts a crash as no catch. A ready already high as vdd passes 2.80 V now counts as back at
   once. With the fault the model bench runs through and the falling trip reads 2.378 V (tt), which
   fails the model_trip_fall row.

1 ms ramp too long at a 1 ns step
   A 1 ns step limit gave 185 thousand time points for a 120 us trial ramp (8.6 minutes at tt), so a
   whole 1 ms corner would have run past an hour. The record runs at a 2 ns limit, which still puts at
   least 18 points in every 37.5 ns in window, with the pins toggling in 2 us bursts every 20 us and
   without a break from 760 us. It took 58 minutes on three cores with the first comparator and bias.
   On the comparator with diode loads, the re-arming start-up and the two-diode collapse detector it
   was stopped by its 120-minute time-out at every corner after about 97 CPU-minutes each, with a CI
   run sharing the machine. The record says so, and the configuration now allows 240 minutes.
   Between bursts nothing in the macro switches, but the pin sources kept toggling behind their gates,
   so every one of their edges was a breakpoint. The bursts now come from sources that stay still
   between them (a 2 us run of frames repeated every 20 us), and the ceiling is 10 ns, with each pin
   edge still a breakpoint. Over the first 100 us at tt (``signoff sim`` of both decks through a
   scratch configuration, five bursts, vdd up to 0.33 V) the old deck took 86,732 time points and about
   10 minutes, the new one 16,612 points and about 2 minutes, both on a busy machine, with the same
   maxima to within the noise: ready 4.9 and 4.4 uV, ok 0.50 and 0.60 mV, the switch gate 83 mV in both,
   the VBIAS current 35 and 44 nA. The whole record on the drawn blocks, started alone on three cores
   after CI, was stopped unfinished after 31 minutes at every corner.

Crossed corners
---------------

``signoff run corners/crossed.toml`` (``make crossed-corners``, about 25 minutes on two cores) runs the
short benches once at crossings outside CI: the level shifters at vddl 1.62 V, the charge at vdd 3.0
and 3.6 V, the quench also at VBIAS 7.5 and 8.5 V, idle and power-down at vdd 3.6 V and vddl 1.98 V,
the trips over five samples, the 10 us ramp and, at fs and sf with -40 C, the bias ramps.
goose_driver is simulated from its schematic in that run, and every other block too. The table comes
from its run on the tree with the comparator with diode loads, the start-up that re-arms and the
collapse detector on two diode drops, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge
     - Quench
     - Trips, fall and rise
     - Response, fall and rise
     - Power-down
     - Ramp trip
   * - ss, 125 C
     - 4.098 to 4.215 pC
     - 22.39 ns
     - 2.855 and 2.910 V
     - 83 and 77 ns
     - 0.092 uA
     - 2.955 V
   * - ff, -40 C
     - 3.154 to 3.274 pC
     - 16.43 ns
     - 2.855 and 2.912 V
     - 83 and 69 ns
     - 0.170 uA
     - 2.943 V
   * - sf, -40 C
     - 3.598 to 3.718 pC
     - 18.76 ns
     - 2.856 and 2.915 V
     - 100 and 79 ns
     - 0.142 uA
     - 2.951 V
   * - sf, 125 C
     - 3.616 to 3.732 pC
     - 19.85 ns
     - 2.859 and 2.915 V
     - 87 and 69 ns
     - 0.162 uA
     - 2.949 V
   * - fs, -40 C
     - 3.605 to 3.727 pC
     - 18.60 ns
     - 2.852 and 2.907 V
     - 77 and 73 ns
     - 0.161 uA
     - 2.946 V
   * - fs, 125 C
     - 3.624 to 3.741 pC
     - 19.75 ns
     - 2.854 and 2.907 V
     - 78 and 76 ns
     - 0.107 uA
     - 2.953 V
   * - ss, -40 C, res and cap low
     - 3.150 to 3.268 pC
     - 17.10 ns
     - 2.856 and 2.910 V
     - 73 and 64 ns
     - 0.134 uA
     - 2.942 V
   * - ff, 125 C, res and cap high
     - 4.102 to 4.221 pC
     - 21.51 ns
     - 2.855 and 2.912 V
     - 92 and 80 ns
     - 0.141 uA
     - 2.954 V

The falling trip over the samples lies between 2.840 and 2.878 V, start-up between 0.100 and 0.161 us,
the idle current between 6.6 and 10.4 uA, and the bias is within 10 % of its current from vdd 1.78 to
2.07 V on the 10 and 100 us ramps at fs and sf with -40 C. The falling response at sf with -40 C is
99.9 ns, at the edge of the plan's 100 ns. The crossings of ss with 125 C and ff with -40 C are kept
on the extracted driver by the rows charge_temperature_ends and quench_temperature_ends.
