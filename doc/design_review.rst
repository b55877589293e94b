Design review
=============

The plan was reviewed before design work by readers who had no part in it, and then fixed. A second
reading of the plan against the specification added S1 to S3. A review of the first circuit, simulated
at the locked corners, at crossings and through supply and vddl sequences, added D1 to D6. Each finding
below names the test or run that covers it. Figures of R1 to S3 are from the schematic, from ``signoff
run signoff/goose.toml`` of the first circuit, except the VBIAS 7.5 V quench of S1, which comes from
``signoff sim signoff/goose.toml pulse --corner ss_cold --at vbias=7.5,8.5``. Figures of D1 to D6 come
from ``signoff sim signoff/goose.toml BENCH --corner tt,ss_cold,ff_hot`` with goose_driver extracted
from its layout and the other blocks as schematics, unless a row says otherwise. V1 was found by the
parameter runs of the real-number model, and V2 to V5 by a reviewer who had no part in the reference
sense or the sleep controller and was given them with the requirements and the plan. That reviewer
worked the cases by hand and by short runs of kept decks on the schematic blocks with the extracted
driver. E1 to E9 come from a review of the built macro and of the changed plan (a comparator with
divider hysteresis, a start-up that re-arms, every block drawn) by a reviewer who had no part in them,
who worked by reading, hand calculation and short runs of private decks on the schematic bias,
detector and control blocks. Their figures after the fix come from ``signoff sim signoff/goose.toml
BENCH`` and from ``signoff run signoff/goose.toml``, with goose_driver extracted and the other blocks as
schematics. G1 to G5 come from a later reading of the comparator with divider hysteresis, the
re-arming start-up and the collapse detector, with CI run on a clean clone and short private runs, and
their figures after the fix from runs on the five drawn blocks. The current figures of every row are in
the README.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, and its state
   * - R1
     - Bit 1 then bit 0. With the clearing NMOS following rst, CQ is cleared only for 3 to 5 ns and the
       second pulse at ff_hot falls to 2.6 to 2.9 pC.
     - High
     - The clearing NMOS follows the TG. It turns on once the TG is open and off when fire rises.
     - pulse bench (bits 0 1 0 1 1) prints the charge of every pulse. Run by signoff at every corner:
       3.18 to 4.30 pC, the paired pulse included (schematic).
   * - R2
     - Charge at ss_cold. Four 0.5 pF units at cap high plus Cs reach 4.40 to 4.47 pC.
     - High
     - CQ counts the MIM and Cs. The MIM units are sized so that CQ is 2.00 pF at tt.
     - charge row at every corner on the extracted driver, and at both temperature ends of each corner
       (D5). The MIM unit is 15.15 um, centred on the extracted Cs and Cp.
   * - R3
     - A default SPICE breakdown knee stops 0.1 V early at ss_cold and scales with temperature.
     - High
     - Behavioural breakdown branch with a 1 mV knee and no temperature term.
     - emitter I-V deck at -40, 25 and 125 C, run and checked by the test suite in CI.
   * - R4
     - TG near mid-rail at ss_cold conducts poorly and lengthens the quench.
     - Medium
     - in to TG closed under 3.5 ns. TG sized for the quench at ss_cold.
     - quench row: 22.1 ns at ss_cold on the schematic, inside the 25 ns budget. The VBIAS 7.5 V case is S1.
   * - R5
     - With VBIAS grounded, the reset PMOS forward-biases the emitter with 0.35 to 1 mA.
     - High
     - ok low turns the reset PMOS off and a keeper of 20 to 200 nA holds the anode. The emitter model has
       a forward diode. The datasheet states the VBIAS sequencing.
     - ramp bench (VBIAS at 0 V) counts emitter current above 10 uA: none at any corner. pd bench runs
       VBIAS at 0 V and 8.0 V: at most 0.138 uA, at ff_hot with VBIAS at 0 V.
   * - R6
     - A power-down of one or two clocks leaves bod_ok high, so ready returns on a stale decision.
     - Medium
     - pd forces bod_ok and the hysteresis state low. The sleep controller releases pd only once the
       synchronised ready reads low.
     - wake bench judges a two-clock power-down and a wake by data with pd from the sleep controller,
       and encoder_bench fails when pd is released before ready was seen low (the planted logic fault).
   * - R7
     - vddl lost in mid-burst leaves the level-shifter latches in their state with ok high.
     - Medium
     - ok also requires vddl, sensed by a replica shifter (D2).
     - vddl_loss bench and row (D2).
   * - R8
     - Comparator starved on a ramp drives bod_ok high between 2.1 and 2.45 V.
     - Medium
     - bod_ok reads low whenever the input pair carries no current.
     - ramp bench at every corner: no early event.
   * - R9
     - Cross-coupled hysteresis scales with absolute temperature, so a fixed window cannot hold.
     - Low
     - Falling trip at least 2.80 V and rising trip at most 2.97 V at 3 sigma, hysteresis 40 to 90 mV.
     - bod bench prints both trips over the same 30 samples at every corner. S2 adds a row for the
       rising trip.
   * - R10
     - Gate switching takes 3.5 to 4.5 pJ, so vdd energy per bit is 7 to 8 pJ.
     - Low
     - Budget corrected. The stretch row gates nothing.
     - prbs bench prints e_vdd_pj at tt: 9.75 pJ, so the stretch row is missed and listed.
   * - R11
     - CPU time of the whole set of benches.
     - Info
     - 16 PRBS bits in CI. Longer records use the model.
     - .ci/run prints its own time on 8 cores.
   * - S1
     - At VBIAS 7.5 V and ss_cold the quench ends where both TG devices have about zero overdrive, and no
       bench runs there.
     - Medium
     - Did not hold for this design. The TG (40 um PMOS, 20 um NMOS) quenches in 19.2 ns at ss_cold and
       VBIAS 7.5 V, so it was not resized.
     - Row quench_vbias_ends of the project's own runs the pulse bench at VBIAS 7.5 and 8.5 V at every
       corner: at most 22.4 ns (ss_cold, 8.5 V).
   * - S2
     - No row limits the rising trip, so a part with a 2.94 V falling trip and 80 mV of hysteresis never
       becomes ready at vdd 3.0 V.
     - Medium
     - Row bod_trip_rise of the project's own holds the rising trip at mean plus 3 sigma at or below
       2.97 V over the 30 samples at every corner.
     - bod bench: 2.941 V at tt, the worst corner.
   * - S3
     - A late bandgap reference lets bod_ok rise far below the trip.
     - Medium
     - pd must stay high until vref has settled. The datasheet states it in its sequencing.
     - ramp_vref bench with vref settling at 8 us and pd released at 9 us, judged by row
       ramp_late_reference of the project's own: no early event at any corner.
   * - D1
     - VBIAS absent with ready high. The reset PMOS drives 0.75 to 1.06 mA forward through the emitter
       with VBIAS at 0 V.
     - High
     - The encoder holds rst high outside a burst, before ready and in reset. A burst opens 1.5 clocks
       before its first window, and rst rises 4.5 clocks after its last frame. The host sends the first
       burst once VBIAS has settled.
     - vbias_late bench and rows vbias_late_forward and vbias_late_burst: forward current 0.082 to
       0.104 uA with ready high and VBIAS at 0 V or ramping, and no bit error in the burst, at every
       corner. The pd bench also runs a macro with VBIAS floating on 100 pF.
   * - D2
     - vddl lost with an in window open, and ok back at vddl 0.945 V before the shifters switch, fires
       an uncommanded 3.85 pC packet.
     - Medium
     - A replica shifter senses vddl and releases ok at 1.09 to 1.51 V. While ok is low the in shifter
       is forced to fire low and the rst shifter to hold high. ready is pulled low from the vdd side.
     - vddl_loss bench and row: no error at any corner, ready back at vddl 1.15 to 1.42 V. On a slow
       fall the shifters are forced only below 0.57 to 0.98 V, which is on the list of open items.
   * - D3
     - A ramp that never decides passes.
     - Medium
     - The ramp measurement fails when ok never rises with vdd at or above 2.80 V, and its test has an
       undecided wave.
     - ramp_trip row: ok rises at 2.950 to 2.952 V since the comparator with diode loads and the
       start-up that re-arms (E1). It read 3.02 V at tt, and 3.0 V at ss_cold once vdd had stopped,
       with the first comparator.
   * - D4
     - Comparator response 232 and 389 ns at 20 mV overdrive, from a deck that was not kept.
     - Low
     - Cascodes between the pair and the latch, capacitors across the divider and a smaller output
       mirror. The slow dip is judged too.
     - bod_response bench and rows bod_response_fall and bod_response_rise: 74.6 to 91.5 ns and 64.8 to
       81.2 ns with the comparator with diode loads (173 to 264 ns and 343 to 466 ns with the first
       one). dip_slow row (2 us dip, judged from each sample's own trip): no error.
   * - D5
     - Charge 4.315 pC at ss with 125 C before any layout parasitic.
     - Medium
     - MIM unit re-centred on the extracted Cs and Cp (15.15 um).
     - charge_temperature_ends row: 3.157 pC at ff with -40 C and 4.238 pC at ss with 125 C
       (``signoff sim signoff/goose_driver.toml pulse --at temp=-40,125``). parasitics bench: Cp 98 to
       104 fF and Cs 55 to 56 fF, both with rows.
   * - D6
     - Supply collapse to 1.0 V in 200 ns leaves ok and ready high for 2 us.
     - High
     - A detector in goose_ctrl that needs no bias, tripping at 1.38 to 2.24 V and never at a legal vdd,
       and a latch that holds ok low until bod_ok has fallen.
     - collapse bench and row: ready falls 79 to 94 ns after vdd passes 2.95 V and no error at any
       corner. Other depths are E8.
   * - V1
     - Reference absent. With vref at 0 V the divider tap always beats the reference input of the pair,
       so the macro becomes ready at any vdd, 64 ns after pd is released at tt.
     - High
     - A reference sense in goose_bod, an NMOS gated by vref against a copy of the bias current, holds the
       comparator's hysteresis state and output low while vref is under 0.64 to 0.91 V and in power-down,
       so bod_ok is decided afresh once vref is back.
     - vref_loss bench with rows vref_absent_ready, vref_loss_stop, vref_loss_late_packets,
       vref_return_charge and vref_loss at every corner: no ready and no packet with vref at 0 V,
       ready low and emission ended 76 to 169 ns after vref passes the sense level (five blocks
       extracted), packets of 3.16 to 4.20 pC after its return (before the four other blocks were
       drawn). The sense levels come from the model bench, with rows on them.
   * - V2
     - vref returning with vdd at 2.7 V, below the trip, and pd released. The sense clears on vref itself
       while the comparator sees vref behind its 0.22 to 0.31 us filter, and below 1.2 V its trip scales
       with vref, so ready is high for 727 to 998 ns and 8 to 10 packets are sent.
     - High
     - None inside the macro, which cannot tell a low reference from a low vdd without a second
       reference. The sleep controller holds pd high on every clock on which the synchronised vref_ok is
       low, mid-burst too, and the datasheet ties vref_ok to vref within its tolerance.
     - encoder_bench drops vref_ok mid-burst and raises valid while it is low (0 failures; the sticky
       rule of the first controller gives 7). vref_return bench with rows vref_return_ready and
       vref_return_packets on the macro alone: missed as expected and listed. The case driven through
       the sleep controller is E3.
   * - V3
     - A steady partial reference. Between the sense level and 1.2 V the falling trip is 2.85 V times
       vref / 1.2, so below 1.18 V it is under 2.80 V, and at 1.0 V a dip to 2.6 V is not stopped.
     - Medium
     - None inside the macro. The datasheet makes vref within 1 % of 1.2 V a condition of the trips.
     - No bench. Hand calculation from the trip scaling that the reviewer measured at fixed vref.
   * - V4
     - The model followed vref itself and waited the whole wake time on its return, so it showed no ready
       in the V2 case where the transistors give 848 ns (tt).
     - Medium
     - The model's trips follow a first-order filtered vref, and a decision on the return of vref with
       pd low takes the comparator's response. Both time constants come from a block run at the corner.
     - model bench runs the V2 case on the model: 573 to 750 ns against 727 to 998 ns on the
       transistors with the first comparator, because the model left out the comparator's falling
       response. The model now takes both responses from a block run at the corner.
   * - V5
     - The sleep controller never raises pd while ready is low, because idle bits count only with ready
       high. In a long brown-out the macro stays enabled.
     - Low
     - Intended, so that the macro returns on its own once vdd is back. The datasheet states it. The case
       of a lost reference is closed by V2.
     - encoder_bench brown-out step: the burst stops and resumes.
   * - E1
     - Late bias on a slow power-up. The one-shot kick ended at vdd 1.1 to 1.4 V, before the core could
       run at -40 C, so on a 100 us ramp the core reached 95 % of its current only at vdd 2.77 V at fs
       with -40 C, and on the 10 us ramp ok rose at ss_cold only after vdd had stopped.
     - Medium
     - A start-up that re-arms: the kick fires at once on pd release and again once a copy of the core
       current has stayed under a 0.1 to 0.25 uA trickle for 0.53 to 0.96 us, timed by a res_high_po
       into a gate-oxide capacitor.
     - bias_ramp bench and row at every corner on 10 and 100 us ramps: bias within 10 % from vdd 1.49
       to 2.12 V, and 2.03/1.78 V at fs and 2.07/2.00 V at sf with -40 C (crossed-corner
       configuration). ramp_trip row: ok at 2.950 to 2.952 V.
   * - E2
     - Chatter at the rising trip of the comparator with divider hysteresis. The upper compensation
       capacitor tied the tap to the top of the divider, so the hysteresis step reached the tap only
       through the divider, and a 4 MHz ripple of 50 mV gave ok pulses of 31 to 193 ns.
     - Medium
     - The upper capacitor sits on the node that the hysteresis switch moves.
     - bod_ripple bench and four rows (bod_ok and ok, each way): exactly one edge at every corner.
       With the capacitor back on the top of the divider the same sweep gives five edges at tt.
   * - E3
     - vref returning under the sleep controller. With pd released two clocks after vref_ok, ready was
       high 595 to 675 ns at vdd 2.7 V while the comparator's filtered reference lagged.
     - Medium
     - The sleep controller releases pd only after 128 clocks (1.6 us) of synchronised vref_ok.
     - vref_return bench driven through the sleep controller, rows vref_return_controller_ready and
       vref_return_controller_packets: no ready and no packet at every corner. encoder_bench requires
       the wait, and its planted fault is still caught.
   * - E4
     - Drawing a block disarms a fault planted in its schematic, because signoff then simulates the
       extracted layout.
     - Medium
     - Each such fault moves to its block's layout script when the block is drawn.
     - Closed. The shifter-load fault draws the loads as wide as the pull-downs in
       layout/goose_level_shifter.py and fails the charge row. The divider fault moves the tap one unit
       up in layout/goose_bod.py and in the schematic together, because LVS refuses a layout whose
       merged divider pieces differ from the schematic's, and it fails model_trip_fall (2.788 V at tt).
       goose_bias carries a layout fault of its own (the core resistor tied to vss at its fourth unit),
       which LVS catches.
   * - E5
     - A start-up that re-arms at once would kick the bias mid-burst on a legal supply step, which drops
       the bias current under half for 9 to 79 ns.
     - Medium
     - The re-arm waits 0.53 to 0.96 us and fires at once only on pd release.
     - dip bench, legal step case and row dip_legal_step: vdd 3.6 to 3.0 V and back in 10 ns each way
       mid-burst, ok high and no bit error at every corner. A private deck shows the kick staying off
       at eleven corners.
   * - E6
     - Divider pieces of unequal length (l of 160, 137 and 37) do not track each other and cannot be
       drawn as equal units.
     - Low
     - Every piece is whole units of l = 18, each its own instance, in drawn order: 43 under the tap,
       59 above it and 2 in the hysteresis piece, with 25 in series with vref.
     - bod bench over 30 samples a corner: falling trip 2.829 to 2.877 V, rising trip at mean + 3 sigma
       at most 2.944 V, hysteresis 53.3 to 57.1 mV (row bod_hysteresis), schematic. Drawn as one row
       of 104 units interdigitated about its centre with the 25 reference units at its ends, and
       extracted: falling trip 2.834 to 2.878 V over 30 samples at each locked corner (goose_bod
       configuration, its own row), and the rows of goose.toml as in the README.
   * - E7
     - Energy. The new comparator adds about 0.7 pJ a bit, and the extracted wiring on the driver's
       switched gate nets about 3.6 pJ, so the 8 pJ stretch cannot close from sizing alone.
     - Low (stretch)
     - A compact driver layout, an energy breakdown by block, then sizing.
     - Open: prbs bench e_vdd_pj 13.64 pJ at tt. The breakdown and the compact driver come with the
       drawn blocks. Listed.
   * - E8
     - Collapse to other depths. A fall in 50 ns to 1.8 V left ready high 307 ns after vdd passed
       2.95 V at tt and 763 ns at ss_cold, and a fall to 0.6 V 2.26 us at ss_cold, where no vdd-side
       device can pull ready low.
     - High
     - The collapse detector in goose_ctrl trips on two PMOS diode drops at any fall rate (1.43 to
       2.73 V over nine corners and both ends of vddl), and a flag on vddl pulls ok low through an NMOS
       that needs nothing from vdd. A copy of the flag that clears about 100 ns late covers the return.
     - collapse_levels bench (depths 2.2, 1.8, 1.4, 1.0 and 0.6 V, falls of 50 ns and 2 us) with rows
       on ready's fall, ready held low and switch closures, at every corner. ready's fall is measured
       from the sample's own falling trip, no later than vdd passing 2.80 V, because on a 2 us fall vdd
       alone takes 180 to 250 ns from 2.95 V to the trip. At ff with -40 C a fall to 2.2 V in 50 ns
       takes 255 ns (crossed corner), which is listed.
   * - E9
     - vddl falling slowly. Packets go on down to vddl 1.05 V, and ready falls only at 0.77 V, because
       the replica sense is set only once vddl is gone.
     - Medium
     - The vddl sense acts on a fall too, no more than 100 mV under its release level.
     - Closed. The sense is a ratioed stage on vdd with both gates on vddl. goose_ctrl configuration,
       ctrl_vddl bench on 10 us ramps, extracted: release 1.347 to 1.531 V (row, at most 1.55 V) and
       fall 78 to 82 mV under it (row, at most 100 mV). vddl_loss bench with a 10 us fall, row
       vddl_loss_slow: ready falls at vddl 1.27 to 1.45 V and no error at every corner. At crossings its
       levels follow vdd, which is listed (vddl_sense_crossed).

Checked and held in that review: ready falls 2.1 ns after pd rises at ss_cold, so a bit offered on the
clock after the sleep edge is cleared before it is taken. A 10 us vdd ramp with vref at 0 V and pd low
from the start gives no ready at tt, ss_cold and ff_hot, with ok at 0.23 V at most. With IDLE_BITS of 2,
rst returns high 2.5 clocks before pd rises. The shortest power-down that the controller makes lasts
three clocks, longer than the two-clock case of the wake bench. In power-down vref sees only a gate.

Checked and held in the review of the built macro: a collapse from 3.3 to 1.0 V in 200 ns with the
comparator with diode loads at tt and ss_cold, the running bias within 3 % of its current at vdd 2.5 V
and within 10 % at 1.8 V at ss_cold and at fs with -40 C (DC), a 100 us ramp with the pins held as the
encoder holds them (ok at 2.927 to 2.937 V at tt, ss_cold, and fs and sf with -40 C), vddl returning
over 10 us at tt, power-down with the hysteresis switch off and the reference sense set (reasoned), and
0.3 uA for the start-up sense against nA of leakage at 125 C (reasoned).

Review of the supervision circuits
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The macro-alone case of the vref_return bench met the logic's rst, which the idle encoder holds
       high, in an or gate, so rst never toggled and the anode was not reset between pulses. The listed
       figures of the two macro-alone rows came from that broken case.
     - Medium
     - The bench's rst and the logic's rst meet in an and gate, and the bench's rst is held high while
       the controller drives.
     - vref_return at the three corners in CI: ready high 700 to 922 ns and 9 to 10 packets with rst
       toggling (685 to 918 ns and 7 to 17 packets before), which signoff/pending now gives. Driven
       through the controller: no ready and no packet.
   * - G2
     - The model wrote the time of pd's fall in a block of its own and read it in the decision block on
       the same step, so the wake depended on the order in which the simulator ran the two.
     - Medium
     - The decision block records pd's fall itself.
     - tests/test_model_wake.py runs tb/goose_tx_model_wake.sv in Icarus: pd released on the step of a
       vdd change, after a 25 ns power-down, and plainly, each with ready after exactly the wake
       parameter. Icarus ran the old model in the safe order too. Verilator does not run the model,
       which disables blocks by name.
   * - G3
     - On a 10 us fall of vdd at ss_cold ready fell 206 to 256 ns after the sample's own trip, with vdd
       at 2.82 to 2.83 V, because at a slow fall the comparator builds its overdrive slowly.
     - Low
     - None in the circuit. The datasheet gives ready's fall in both terms for falls of 50 ns, 2 us and
       10 us.
     - collapse_levels with 10 us falls to 2.0 and 1.2 V at every corner, rows
       collapse_levels_slow_switch (no closure) and collapse_levels_slow_ready_vdd (vdd at ready's fall
       at least 2.5 V): no closure, and ready falls 0 to 90 ns after the trip with vdd at 2.82 to
       2.83 V at every corner, extracted blocks.
   * - G4
     - Ripple larger than the hysteresis: 80 mV at 1 MHz gave 3 to 7 edges of ok at each crossing.
     - Low
     - None in the circuit. The datasheet states the ripple that gives one decision.
     - bod_ripple rows at 40 mV and 1 MHz (one edge each way at every corner) and ``make
       ripple-record`` for 80 mV, which was not run on this tree. 80 mV at 20 MHz gave one edge each
       way at 1 mV/us at the three corners (extracted detector) but three at the falling trip at
       4 mV/us (tt, schematic detector), so the datasheet asks for ripple under the hysteresis.
   * - G5
     - The 1 ms ramp record had no figures for the landed circuits: its run was stopped by its time-out
       while it shared the machine with CI.
     - Medium
     - The record runs alone. Its pins now stay still between bursts, so that no source edge sets the
       time step there, under a 10 ns ceiling.
     - Open. The quieter deck was checked against the old one over its first 100 us at tt (design
       notes), but the record, started alone on three cores after CI, was stopped unfinished after 31
       minutes at every corner. Listed (ramp_1ms_record).

