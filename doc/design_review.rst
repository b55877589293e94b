Design review
=============

The plan was reviewed before design work by readers who had no part in it, and then fixed. A second
reading of the plan against the specification added S1 to S3. Each finding below names the test or
run that covers it, and whether that has run in the current tree. Figures are from the schematic, from
``signoff run signoff/goose.toml`` as ``.ci/run`` calls it, except the VBIAS 7.5 V quench of S1, which
comes from ``signoff sim signoff/goose.toml pulse --corner ss_cold --at vbias=7.5,8.5``.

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
     - charge row at every corner: 4.30 pC at ss_cold and 3.18 pC at ff_hot on the schematic. The
       extracted run waits for the layout, which is on the list of open items.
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
     - pd forces bod_ok and the hysteresis state low.
     - wake bench judges a two-clock power-down: ready falls and returns within 0.22 to 0.71 us. The
       sleep controller that waits for ready to fall is not built yet and is on the list of open items.
   * - R7
     - vddl lost in mid-burst leaves the level-shifter latches in their state with ok high.
     - Medium
     - ok also requires vddl, sensed by a 5 V NMOS against a weak pull-up.
     - recorded make target for the loss of vddl. Not built yet, and on the list of open items.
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
     - .ci/run prints its own time: 710 s on 8 cores for the first full run.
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
