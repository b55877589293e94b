GOOSE datasheet
===============

GOOSE is the transmit side of a monolithic optocoupler on SKY130. It fires a reverse-biased
avalanche-mode LED (the emitter) with a fixed charge per bit, in two-level pulse-position modulation
(2-PPM) at 10 Mb/s, and powers down between bursts.

The charge is set by a self-quenched capacitive driver. Between pulses the emitter anode is held at
vdd, so the emitter sees VBIAS - vdd and stays below its 6.0 V breakdown. A pulse on in closes a
transmission gate from the anode onto a quench capacitor CQ that a clearing NMOS has discharged. The
anode collapses by charge sharing, the emitter avalanches, and its own current charges CQ until the
anode has returned to VBIAS - VBR, where the avalanche stops by itself. Each bit then carries

    Q = CQ (VBIAS - VBR) - Cp (vdd - VBIAS + VBR)

whatever the series resistance of the emitter. CQ is the 2 pF MIM capacitor with the switch-side
parasitic, and Cp is every capacitance on the anode, the emitter junction included. Three level
shifters take in, rst and pd from 1.8 V logic. A beta-multiplier bias feeds a brown-out detector
that compares a divided vdd with vref, with a hysteresis set by the divider's own ratio, and the
macro enables the driver only while vdd is above the trip, vddl and vref are present and pd is low.
A collapse detector that needs no bias holds the driver off when vdd falls too far for the comparator
to work. ready reports that state to the logic. A SystemVerilog
encoder and sleep controller drive in, rst and pd, and a real-number model of the macro serves chip
simulations.

.. figure:: pulse_tt.png

   Anode voltage and emitter current over one bit at tt (pulse bench, extracted driver).

Every block is drawn by its own script and simulated from its extracted layout (capacitance only).
The blocks are not yet assembled into one macro layout, so the nets between them carry estimated
loads. Every figure below states whether it comes from the extracted blocks, a schematic or the
real-number model.

.. list-table::
   :header-rows: 1

   * - Block
     - Content
     - Area
   * - goose_driver
     - four MIM units of the quench capacitor in a 2 by 2 array, the switches, the gate drivers
     - 3,834 um2
   * - goose_bod
     - divider of 104 res_high_po units in one row, interdigitated about its centre, with the 25
       reference-side units at its ends; comparator, reference sense
     - 8,994 um2
   * - goose_bias
     - beta multiplier with its 1 : 4 NMOS pair and PMOS mirror in rows with dummies, start-up
     - 4,864 um2
   * - goose_ctrl
     - vddl sense, collapse detector, ok and ready
     - 7,652 um2
   * - goose_level_shifter
     - one cell, placed three times
     - 299 um2

The areas are those that signoff reports for each block's configuration in CI.

.. figure:: goose_driver.png

   Layout of goose_driver.

.. figure:: goose_bod.png

   Layout of goose_bod. The divider row lies along the bottom, with the compensation capacitors at
   its right and the comparator above it.

.. figure:: goose_bias.png

   Layout of goose_bias. The resistor row lies along the bottom.

.. figure:: goose_ctrl.png

   Layout of goose_ctrl. The serpentine at the left holds the 32 long loads of the collapse detector.

.. figure:: goose_level_shifter.png

   Layout of goose_level_shifter. The thin-oxide input inverter sits at the left in its own well on
   vddl.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - in
     - input
     - vddl
     - Pulse window. High closes the switch onto the quench capacitor.
   * - rst
     - input
     - vddl
     - Reset release. Low turns the anode reset on while the macro is enabled. High between bursts.
   * - pd
     - input
     - vddl
     - Power-down, active high. Bias, divider and comparator are off, and ready is low.
   * - ready
     - output
     - vddl
     - High when enabled, with vddl and vref present and vdd above the brown-out trip.
   * - vref
     - input
     - 1.2 V
     - Reference from the chip bandgap, for the brown-out detector. Loaded by a gate only.
   * - anode
     - inout
     - 0 to vdd
     - Emitter anode. The emitter cathode is tied to VBIAS off the macro.
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - Driver, bias and brown-out detector (5 V devices).
   * - vddl
     - supply
     - 1.62 to 1.98 V
     - Level-shifter inputs and the ready output stage.
   * - vss
     - ground
     -
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - vdd
     - 3.0 to 3.6 V
   * - vddl
     - 1.62 to 1.98 V
   * - VBIAS (emitter cathode)
     - 7.5 to 8.5 V, applied and removed as in Sequencing
   * - vref
     - 1.2 V within 1 %, settled before pd is released
   * - Emitter
     - 6.0 V breakdown, 1.45 kohm above breakdown, 0.10 pF junction at 6 V
   * - Temperature
     - -40 to 125 C

The characteristics are given at three corners. tt is typical process at 3.3 V, 1.8 V and 25 C.
ss_cold is slow process with high resistors and capacitors at 3.0 V, 1.62 V and -40 C. ff_hot is
fast process with low resistors and capacitors at 3.6 V, 1.98 V and 125 C. VBIAS is 8.0 V at every
corner.

Sequencing
----------

Power-up
   vddl and vdd are applied with pd high. pd is released only after vref has settled, because the
   detector compares a divided vdd with vref and a reference that is still rising lets ready rise
   far below the trip. The sleep controller holds pd high while its vref_ok input is low, and the
   host raises vref_ok only once vref is within 1 % of 1.2 V. While vdd ramps, the detector holds
   ready low and no pulse is fired below the rising trip, with the pins toggling (10 us ramp bench,
   and the 1 ms ramp record in Records). The bias start-up kicks at once when pd is released and again
   whenever the bias current has stayed near zero for 0.53 to 0.96 us, so on a power-up with pd
   already low the bias is within 10 % of its current by vdd 2.15 V at the latest on ramps of 10 and
   100 us, and ok rises on the 10 us ramp at 2.937 to 2.951 V (extracted blocks).

VBIAS absent
   VBIAS is applied only after ready has first gone high, and until then it may rest at 0 V or
   float. It may stay applied in power-down. With rst high, as the encoder holds it outside a burst,
   only the keeper current flows forward through the emitter (0.08 to 0.10 uA). A burst sent with
   VBIAS absent drives the emitter forward through the reset PMOS, 0.75 to 1.06 mA during its reset
   windows. The first burst is sent once VBIAS has settled. While VBIAS still rises the emitter stays
   in avalanche after a pulse, because CQ is charged at CQ dVBIAS/dt (about 8 uA at 4 V/us).

Late reference
   With vref settling 8 us into a 10 us vdd ramp and pd released at 9 us, no pulse and no ready come
   before the rising trip at any corner (ramp_vref bench).

Reference lost or returning
   The trips scale with vref, 2.85 V times vref / 1.2 V at tt, so a reference more than 1 % low moves
   the falling trip toward the bottom of its range, and below 1.18 V it lies under 2.80 V. A reference
   sense in the detector holds ready low while vref is under 0.64 V (ff_hot) to 0.91 V (ss_cold), and
   power-down sets it, so ready and emission stop 76 to 169 ns (ss_cold slowest) after vref passes that
   level and no ready comes with vref at 0 V (vref_loss bench, five blocks extracted). Between that
   level and 1.2 V the macro cannot tell a low reference from a low vdd. When vref returns with pd
   already low, the comparator decides on the reference behind its 0.22 to 0.31 us filter, and at vdd
   2.7 V ready is then high for about 0.8 us and packets are sent (vref_return bench, missed and
   listed). The sleep controller therefore raises pd on every clock on which vref_ok reads low,
   mid-burst too, and releases it only once vref_ok has been high for 128 clocks (1.6 us), about five
   time constants of that filter at its slowest corner. Driven through the sleep controller, the same
   return gives no ready and no packet at every corner.

Power-down
   After every power-down, ready must have gone low before pd is released again, so that the
   brown-out decision is taken afresh. A power-down of two clocks is enough, because pd resets the
   comparator's hysteresis state.

vddl loss
   A sense on vdd watches vddl. When vddl falls below its fall level, ok falls, the in shifter is
   forced to fire low, the rst shifter to hold high, and ready is pulled low from the vdd side. On a
   10 us fall of vddl that happens at 1.27 (ss_cold) to 1.45 V (ff_hot), and no packet follows
   (vddl_loss bench). On its return ready rises once vddl is above 1.35 to 1.53 V, where the shifters
   switch within a few ns, and the fall level lies 78 to 82 mV under the release level (ctrl_vddl
   bench, extracted goose_ctrl, 10 us ramps). Both levels rise with vdd, about 0.37 V for each volt,
   so with vdd at 3.6 V and vddl at 1.62 V at -40 C and a fast NMOS the release comes within 20 mV of
   the bottom of the vddl range (open item).

Supply dip and collapse
   Below the falling trip ready is low and no pulse is fired. A dip of vdd to 2.6 V in mid-burst stops
   the emission within two bits and the burst recovers after it. A legal step of vdd from 3.6 to 3.0 V
   and back, 10 ns each way, leaves ready high and every bit correct. With vdd stepped to 20 mV past a
   trip from 20 mV on the other side of it, the comparator answers in under 100 ns each way
   (bod_response bench, bias, detector and control blocks extracted). From 100 mV on the other side it
   takes longer than 100 ns each way, which fails the plan's 100 ns budget; no bench of the project
   runs that step. Ripple under the hysteresis gives exactly one ok and ready edge at each trip on a
   slowly moving vdd: 50 mV peak to peak at 4 MHz and 40 mV at 1 MHz (bod_ripple bench). Ripple larger
   than the hysteresis lets vdd itself cross both trips, and then the number of decisions depends on
   its frequency and on how fast vdd moves. 80 mV at 1 MHz gave 3 to 7 edges at each crossing in the
   design review's runs, and 80 mV at 20 MHz one edge each way at 1 mV/us at the three corners with the
   detector extracted, but three edges at the falling trip at 4 mV/us (tt, schematic detector).
   ``make ripple-record`` runs these cases and was not run on this tree. The host must keep ripple on
   vdd under 50 mV peak to peak near the trips. On a collapse of vdd to any depth down to 0.6 V, in
   50 ns or over 2 us, ready falls within 200 ns of vdd passing its falling trip and stays low until
   vdd is back above the rising trip. On a slow fall the comparator builds its overdrive slowly, so
   ready's fall is given in both terms below (collapse_levels bench, extracted blocks).

   .. list-table::
      :header-rows: 1

      * - Fall of vdd
        - ready low after the trip
        - vdd where ready falls
      * - 50 ns
        - 45 to 92 ns
        - at the depth (0.6 to 2.2 V)
      * - 2 us
        - 76 to 93 ns
        - 2.71 to 2.79 V
      * - 10 us
        - 0 to 90 ns
        - 2.82 to 2.83 V
 Below about 1.4 to 2.7 V a collapse detector that needs no bias takes over
   from the starved comparator and pulls ok low from the vddl side, so it acts with vdd at 0 V too.
   After a collapse ready returns only once vdd has passed the rising trip and the comparator has
   decided afresh.

VBIAS at supply loss
   VBIAS is removed before vdd falls below 2.5 V, where the held emitter sees VBIAS - vdd at its
   breakdown. If VBIAS is not removed when vdd collapses, no circuit in the macro can stop the
   emission, because the PMOS drains clamp the anode above the collapsed vdd. The emitter then
   carries (VBIAS - VBR - V_anode) / 1.45 kohm. With VBIAS at 8.0 V and vdd at 1.0 V this is 30 uA at
   ss_cold, 69 uA at tt and 143 uA at ff_hot, with the anode at 1.96, 1.90 and 1.79 V (schematic, a
   deck that is not kept).

One bit
-------

A bit lasts 100 ns, eight periods T of the 80 MHz clock. Bit 0 fires in the first half of its frame
and bit 1 in the second. In the half that fires, rst rises half a clock in, in rises one clock in,
and both fall at the end of the half. In the other half both stay low. The charge of a bit is the
emitter current integrated over the in window at the pin.

.. list-table::
   :header-rows: 1

   * - Event
     - Bit 0
     - Bit 1
   * - rst rises (reset PMOS off)
     - 6.25 ns
     - 56.25 ns
   * - in rises (switch closes)
     - 12.5 ns
     - 62.5 ns
   * - in and rst fall
     - 50 ns
     - 100 ns

The in window is 37.5 ns, and the emitter current falls below 10 uA within it (quench time in
Characteristics). Two pulses can fall in adjacent halves (bit 1, then bit 0), where rst is low for
T/2 between the windows, and the anode and CQ are restored in that time. Outside a burst rst is
high and in low, so the reset PMOS is off and a weak keeper alone holds the anode. A burst opens
with rst low 1.5 clocks before its first in window, and rst rises 4.5 clocks after its last frame,
so the anode is restored before the keeper takes over.

Logic
-----

The encoder turns data and valid into in and rst at 80 MHz. ready passes two flip-flops, and a bit
is taken only while the synchronised ready is high. When ready falls, every frame register is
cleared at once, so in falls and rst rises without waiting for the clock. rst is also high in reset
and before the first ready.

The sleep controller drives pd by the following rules. The synchronised ready and vref_ok each pass
two flip-flops.

.. list-table::
   :header-rows: 1

   * - State
     - pd
   * - Reset (rst_n low)
     - High, with a wake pending
   * - vref_ok low
     - Raised on the next clock, mid-burst too, and held until vref_ok has been high for 128 clocks
   * - After reset, vref_ok high for 128 clocks and the synchronised ready low
     - Released without data (the pending wake)
   * - Enabled, ready high and valid low for IDLE_BITS bits (IDLE_BITS times 8 clocks)
     - Raised
   * - Powered down, valid high, vref_ok high for 128 clocks and the synchronised ready low
     - Released
   * - Enabled with ready low (after a wake, or in a brown-out)
     - Held low, and no idle bit is counted

IDLE_BITS is a parameter, 8 by default and at least 2, because the last frame and the quiet clocks
after it take up to 15 clocks from the fall of valid. pd is released only once ready has fallen, so
every wake starts from a fresh brown-out decision. Through a brown-out the macro stays enabled, so
that ready returns by itself once vdd is back, and it draws the enabled idle current meanwhile.

goose_tx_logic holds the encoder and the sleep controller. It is synthesised for sky130_fd_sc_hd at
1.8 V by the stock OpenROAD flow (``make flow``), timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 %
derate. The kit has no slow library at 1.62 V or 125 C, so the slow corner is taken at 1.60 V and
100 C.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - input
     - 80 MHz clock
   * - rst_n
     - input
     - Reset, active low, asynchronous
   * - data
     - input
     - Bit to send, taken on the clock on which take is high
   * - valid
     - input
     - Data pending. Low for IDLE_BITS bits puts the macro to sleep
   * - ready
     - input
     - The macro's ready
   * - vref_ok
     - input
     - vref within its tolerance, from the host
   * - in, rst, pd
     - output
     - To the macro's pins
   * - take
     - output
     - A bit is taken on this clock

The real-number model (model/goose_tx_model.sv) has the macro's pins, with vdd, vddl, vbias and vref
as real inputs and the emitter current and the charge of the last pulse as real outputs. It reads its
parameters from a file named by the plusarg ``+goose_params=FILE``, which ``python3
measure/model_params.py FILE`` writes from block runs at the corner that signoff gives: CQ with Cs,
Cp and R_TG from the extracted driver, the emitter's breakdown, resistance and junction capacitance
from its bench model, the trips, the vddl and reference sense levels, the reference filter and the
wake and response times. A whole PRBS7 period on the model is kept as a record (``make
model-prbs127``).

Characteristics
---------------

Unless a row says otherwise, the figures come from ``signoff run signoff/goose.toml`` in CI at tt,
ss_cold and ff_hot. Min and max are taken over the three corners, and typ is tt. Where the netlist
reads extracted, goose_driver is simulated from its layout (capacitance only) and every other block
from its schematic. This table is from the CI run of the tree before the other four blocks were
drawn and has not been redone. The README's results table gives every figure of the CI run on the
five extracted blocks, with the earlier figure beside each one that moved. The largest moves are the
enabled idle current (8.00 to 11.16 uA at tt), the energy per bit (13.64 to 15.65 pJ), the
comparator's response (up to 95.9 ns falling at ss_cold) and the stop after a loss of vref (up to
169 ns at ss_cold). Schematic means that the bench holds no driver. Model figures come from the
real-number model, whose parameters are taken from each corner's block runs.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Typ
     - Max
     - Limit
     - Bench
     - Netlist
   * - Charge per bit, VBIAS 8.0 V
     - 3.17 pC
     - 3.67 pC
     - 4.21 pC
     - 3.0 to 4.4 pC
     - pulse
     - extracted
   * - Charge per bit, 30 mismatch samples a corner
     - 3.17 pC
     -
     - 4.21 pC
     - 3.0 to 4.4 pC
     - pulse
     - extracted
   * - Charge per bit at both temperature ends of each corner
     - 3.16 pC (ff, -40 C)
     -
     - 4.24 pC (ss, 125 C)
     - 3.0 to 4.4 pC
     - pulse
     - extracted
   * - Charge change across vdd 3.0 to 3.6 V
     - 2.98 %
     - 3.28 %
     - 3.63 %
     - 5 % (stretch)
     - vdd_sweep
     - extracted
   * - Emitter current below 10 uA after in rises
     - 16.2 ns
     - 18.4 ns
     - 22.0 ns
     - 30 ns
     - pulse
     - extracted
   * - The same at VBIAS 7.5 and 8.5 V
     - 14.9 ns
     -
     - 22.2 ns
     - 30 ns
     - pulse
     - extracted
   * - The same at both temperature ends of each corner
     - 15.1 ns
     -
     - 23.1 ns (ss, 125 C)
     - 30 ns
     - pulse
     - extracted
   * - Anode capacitance Cp, emitter excluded
     - 98 fF
     - 102 fF
     - 104 fF
     - 200 fF
     - parasitics
     - extracted
   * - Switch-side capacitance Cs
     - 55.2 fF
     - 55.2 fF
     - 56.1 fF
     - 60 fF
     - parasitics
     - extracted
   * - Quench capacitance CQ, MIM and Cs
     - 1.70 pF
     - 1.93 pF
     - 2.17 pF
     -
     - parasitics
     - extracted
   * - Falling brown-out trip, 30 mismatch samples a corner
     - 2.816 V
     - 2.851 V (tt mean)
     - 2.876 V
     - 2.80 to 2.95 V
     - bod
     - schematic
   * - Rising brown-out trip, the same samples
     - 2.872 V
     - 2.907 V (tt mean)
     - 2.931 V
     - 2.97 V at mean + 3 sigma (2.946 V at tt)
     - bod
     - schematic
   * - Hysteresis, the same samples
     - 52.9 mV
     - 56.1 mV (tt mean)
     - 57.6 mV
     - 50 to 60 mV (the plan's budget)
     - bod
     - schematic
   * - Comparator response, vdd stepped from 20 mV above the falling trip to 20 mV below it
     - 74.6 ns
     - 82.3 ns
     - 91.5 ns
     - 100 ns (the plan's budget)
     - bod_response
     - schematic
   * - Comparator response, vdd stepped from 20 mV below the rising trip to 20 mV above it
     - 64.7 ns
     - 71.8 ns
     - 81.2 ns
     - 100 ns (the plan's budget)
     - bod_response
     - schematic
   * - bod_ok and ok edges on a slow sweep through each trip with 50 mV of 4 MHz ripple
     - 1 each way
     - 1 each way
     - 1 each way
     - exactly 1 (own rows)
     - bod_ripple
     - schematic
   * - Bias start-up to 90 % after pd falls
     - 0.118 us
     - 0.118 us
     - 0.133 us
     - 5 us
     - startup
     - schematic
   * - vdd from which the bias current stays within 10 %, ramps from 0 V over 10 and 100 us
     - 1.49 V
     - 1.85 V
     - 2.12 V
     - 2.5 V (own row)
     - bias_ramp
     - schematic
   * - pd release to ready, long power-down
     - 0.089 us
     - 0.30 us
     - 0.79 us
     - 5 us
     - wake
     - extracted
   * - pd release to ready, wake by data through the sleep controller
     - 0.071 us
     - 0.43 us
     - 1.00 us
     - 5 us
     - wake
     - extracted
   * - pd release to ready, two-clock power-down
     - 0.074 us
     - 0.56 us
     - 1.14 us
     - 5 us
     - wake
     - extracted
   * - Enabled idle vdd current
     -
     - 8.00 uA
     -
     - 15 uA at tt
     - idle
     - extracted
   * - Power-down current, vdd and vddl, VBIAS at 0 V
     - 0.082 uA
     - 0.097 uA
     - 0.146 uA
     - 0.5 uA
     - pd
     - extracted
   * - Power-down current, VBIAS at 8.0 V or floating
     - 0.0003 uA
     - 0.0005 uA
     - 0.049 uA
     - 0.5 uA
     - pd
     - extracted
   * - Forward emitter current, ready high and VBIAS at 0 V or ramping
     - 0.082 uA
     - 0.097 uA
     - 0.104 uA
     - 1 uA
     - vbias_late
     - extracted
   * - Bit errors of a 16-bit PRBS
     - 0
     - 0
     - 0
     - 0
     - prbs
     - extracted
   * - vdd energy per bit at 10 Mb/s
     - 10.38 pJ
     - 13.64 pJ
     - 18.62 pJ
     - 8 pJ at tt (stretch, missed)
     - prbs
     - extracted
   * - Errors around a dip of vdd to 2.6 V in 200 ns and over 2 us
     - 0
     - 0
     - 0
     - 0
     - dip
     - extracted
   * - Errors and ready drops around a step of vdd from 3.6 to 3.0 V and back, 10 ns each way
     - 0
     - 0
     - 0
     - 0 (own row)
     - dip
     - extracted
   * - ready fall after vdd passes 2.95 V, collapse to 1.0 V in 200 ns
     - 78.7 ns
     - 93.5 ns
     - 93.5 ns
     - two bits (200 ns)
     - collapse
     - extracted
   * - ready high after the trip, collapses to 2.2 to 0.6 V in 50 ns and over 2 us
     - 28 ns
     -
     - 142 ns
     - two bits (200 ns, own row)
     - collapse_levels
     - extracted
   * - ready intervals and switch closures from two bits after the trip until vdd is back, the same cases
     - 0
     - 0
     - 0
     - 0 (own rows)
     - collapse_levels
     - extracted
   * - vddl at which ready returns after a loss of vddl
     - 1.15 V
     - 1.33 V
     - 1.42 V
     -
     - vddl_loss
     - extracted
   * - Early events on a 10 us vdd ramp, VBIAS at 0 V
     - 0
     - 0
     - 0
     - 0
     - ramp
     - extracted
   * - vdd at which ok rises on that ramp
     - 2.950 V
     - 2.950 V
     - 2.952 V
     - 2.97 V
     - ramp
     - extracted
   * - Early events on a 1 ms vdd ramp, VBIAS at 0 V
     - 0
     - 0
     - 0
     - 0
     - ramp_1ms, ``make ramp-1ms``
     - extracted
   * - vdd at which ok rises on that ramp
     - 2.918 V
     - 2.919 V
     - 2.921 V
     - 2.97 V
     - ramp_1ms, ``make ramp-1ms``
     - extracted
   * - ready and emission stopped after vref passes the reference sense level
     - 26.8 ns
     - 35.0 ns
     - 46.8 ns
     - two bits (200 ns, own row)
     - vref_loss
     - extracted
   * - Packets and ready intervals with vref at 0 V and pd released
     - 0
     - 0
     - 0
     - 0 (own row)
     - vref_loss
     - extracted
   * - Reference sense level, falling and rising
     - 0.639 and 0.674 V
     - 0.791 and 0.822 V
     - 0.906 and 0.935 V
     - rising at most 1.0 V (own row)
     - model
     - schematic
   * - ready high at vdd 2.7 V while vref returns, pd released
     - 685 ns
     - 787 ns
     - 918 ns
     - 0 (own row, missed)
     - vref_return
     - extracted
   * - ready high and packets in the same case with the sleep controller driving pd
     - 0
     - 0
     - 0
     - 0 (own rows)
     - vref_return
     - extracted
   * - Model charge per bit
     - 3.187 pC
     - 3.684 pC
     - 4.214 pC
     - 3.0 to 4.4 pC (own row)
     - model
     - model
   * - Model charge per bit against the extracted transistors, worst of five pulses
     - 0.340 %
     - 0.395 %
     - 0.395 %
     - 5 %
     - model
     - model
   * - Falling trip that the model takes from the brown-out run
     - 2.854 V
     - 2.855 V
     - 2.858 V
     - 2.80 to 2.95 V (own row)
     - model
     - schematic
   * - Comparator response that the model takes from a block run, falling and rising
     - 73.2 and 64.0 ns
     - 80.7 and 71.5 ns
     - 90.0 and 80.7 ns
     -
     - model
     - schematic
   * - Encoder bench failures around the model, 120 bits with brown-out and vref_ok steps
     -
     - 0
     -
     - 0
     - encoder_bench
     - logic and model
   * - Unknown outputs after reset, clock running and stopped
     -
     - 0
     -
     - 0
     - encoder_reset
     - logic
   * - Routing, DRC and antenna violations
     -
     - 0
     -
     - 0
     - encoder_flow
     - logic, routed
   * - Setup and hold slack, slow and fast library corners with a 5 % derate
     -
     - 1.19 and 0.102 ns
     -
     - at least 0
     - encoder_flow
     - logic, routed

The rising trip seen on the 10 us ramp lies about 40 mV above the mean rising trip of the slow bod
bench, because the comparator answers about 70 ns after vdd passes its trip, and vdd rises 0.33 V/us.
The 1 ms ramp toggles the pins in bursts of 2 us every 20 us and without a break from 760 us, and is
kept in the 1 ms supply ramp record. Its figures in the table are from the circuits before the
comparator with diode loads, the start-up that re-arms and the collapse detector on two diode drops.
Its run on the comparator with diode loads was stopped by its two-hour time-out at every corner, and
it was not run on the drawn blocks. The collapse_levels figures are measured from the vdd at which
each run's own falling trip lies, and no later than where vdd passes 2.80 V, because on a 2 us fall
vdd alone takes 180 to 250 ns from 2.95 V to the trip. The power-down current is largest with VBIAS
at 0 V, where the anode keeper forward-biases the emitter with about 0.1 uA. The vdd energy per bit
includes the idle current of the bias and detector over the burst.

.. figure:: charge_vdd.png

   Charge per bit against vdd at the three corners (vdd_sweep bench, extracted driver). The dashed
   lines are the limits.

.. figure:: bod_trips.png

   Falling and rising brown-out trips of 30 mismatch samples at each corner (bod bench, schematic
   detector before it was drawn).
   The dashed lines are the falling-trip limits and the 2.97 V ceiling of the rising trip.

.. figure:: wake_tt.png

   pd, ready, in and the emitter current over the wake bench at tt (extracted driver). pd is
   released at 1.8 us, once vref_ok has been high for 1.6 us, raised by the sleep controller after
   two idle bits and released again by new data once ready has fallen, and held high for two clocks
   at 6.0 us.

.. figure:: prbs_tt.png

   Emitter current of a 16-bit PRBS at tt through the whole macro (``make prbs-plot``).

Records
-------

Runs too long for CI are make targets whose results are kept in the project.

.. list-table::
   :header-rows: 1

   * - Target
     - Run
     - Content
   * - ``make ramp-1ms``
     - ``signoff run corners/records.toml``, tt, ss_cold and ff_hot
     - 1 ms vdd ramp through the whole macro with VBIAS grounded and the pins toggling, kept in the
       1 ms supply ramp record
   * - ``make ripple-record``
     - ``signoff sim signoff/goose.toml bod_ripple`` with 80 mV of ripple, tt, ss_cold and ff_hot
     - Edges of bod_ok and ok with ripple over the hysteresis, kept in this datasheet (Supply dip and
       collapse)
   * - ``make crossed-corners``
     - ``signoff run corners/crossed.toml``, eight crossings
     - The short benches at crossed process, temperature and passive corners, kept in the design notes
   * - ``make plots``
     - ``signoff sim signoff/goose.toml`` of vdd_sweep, pulse, bod (30 samples) and wake
     - The plots of this datasheet

Open items
----------

The rows that are missed or not built stand on the project's list of open items with their best
figures. For the integrator the relevant ones are ready at vdd 2.7 V while vref returns with pd
already released (Reference lost or returning), which the sleep controller avoids, the vdd energy per
bit (15.65 pJ at tt against 8 pJ), one wrong bit after a dip over 2 us at ss_cold, the vddl sense at
crossed corners (Sequencing), and a collapse in 50 ns to 2.2 V at ff with -40 C, a crossed corner,
that lowers ready 255 ns after the trip. The comparator's current at ff_hot and the control block's
enabled current are over the plan's budgets, which the enabled idle current of 11.16 uA at tt still
meets. The blocks are drawn one by one and not yet assembled into one macro layout.
