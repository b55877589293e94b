Design review
=============

The plan was reviewed before design work by readers who had no part in it, and then fixed. A second
reading of the plan against the specification added S1 to S3. Each finding below names the test or
run that covers it, and whether that has run in the current tree.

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
     - pulse bench (bits 0 1 0 1 1) prints the charge of every pulse. Run at tt, ss_cold and ff_hot.
   * - R2
     - Charge at ss_cold. Four 0.5 pF units at cap high plus Cs reach 4.40 to 4.47 pC.
     - High
     - CQ counts the MIM and Cs. The MIM units are sized so that CQ is 2.00 pF at tt.
     - charge row at ss_cold and ff_hot on the schematic. The extracted run waits for the layout.
   * - R3
     - A default SPICE breakdown knee stops 0.1 V early at ss_cold and scales with temperature.
     - High
     - Behavioural breakdown branch with a 1 mV knee and no temperature term.
     - emitter I-V deck at -40, 25 and 125 C, run by the test suite.
   * - R4
     - TG near mid-rail at ss_cold conducts poorly and lengthens the quench.
     - Medium
     - in to TG closed under 3.5 ns. TG sized for the quench at ss_cold.
     - quench row at ss_cold. The VBIAS 7.5 V case is S1.
   * - R5
     - With VBIAS grounded, the reset PMOS forward-biases the emitter with 0.35 to 1 mA.
     - High
     - ok low turns the reset PMOS off and a keeper of 20 to 200 nA holds the anode. The emitter model has
       a forward diode. The datasheet states the VBIAS sequencing.
     - ramp bench (VBIAS at 0 V) counts emitter current above 10 uA. pd bench runs VBIAS at 0 V and 8.0 V.
   * - R6
     - A power-down of one or two clocks leaves bod_ok high, so ready returns on a stale decision.
     - Medium
     - pd forces bod_ok and the hysteresis state low.
     - wake bench judges a two-clock power-down. The sleep controller that waits for ready to fall is
       not built yet and is listed as pending.
   * - R7
     - vddl lost in mid-burst leaves the level-shifter latches in their state with ok high.
     - Medium
     - ok also requires vddl, sensed by a 5 V NMOS against a weak pull-up.
     - recorded make target for the loss of vddl. Not built yet, listed as pending.
   * - R8
     - Comparator starved on a ramp drives bod_ok high between 2.1 and 2.45 V.
     - Medium
     - bod_ok reads low whenever the input pair carries no current.
     - ramp bench at every corner.
   * - R9
     - Cross-coupled hysteresis scales with absolute temperature, so a fixed window cannot hold.
     - Low
     - Falling trip at least 2.80 V and rising trip at most 2.97 V at 3 sigma, hysteresis 40 to 90 mV.
     - bod bench prints both trips over the same 30 samples at every corner. S2 adds a row for the rising trip.
   * - R10
     - Gate switching takes 3.5 to 4.5 pJ, so vdd energy per bit is 7 to 8 pJ.
     - Low
     - Budget corrected. The stretch row gates nothing.
     - prbs bench prints e_vdd_pj at tt.
   * - R11
     - CPU time of the whole set of benches.
     - Info
     - 16 PRBS bits in CI. Longer records use the model.
     - .ci/run prints its own time.
   * - S1
     - At VBIAS 7.5 V and ss_cold the quench ends where both TG devices have about zero overdrive, and no
       bench runs there.
     - Medium
     - Size the TG, or move its NMOS into an isolated p-well, for the 7.5 V case.
     - See the state recorded in the design notes.
   * - S2
     - No row limits the rising trip, so a part with a 2.94 V falling trip and 80 mV of hysteresis never
       becomes ready at vdd 3.0 V.
     - Medium
     - A row of the project's own holds trip_rise_v at or below 2.97 V.
     - See the state recorded in the design notes.
   * - S3
     - A late bandgap reference lets bod_ok rise far below the trip.
     - Medium
     - pd must stay high until vref has settled. The datasheet states it.
     - See the state recorded in the design notes.
