GOOSE datasheet
===============

GOOSE drives a reverse-biased avalanche-mode LED with a fixed charge per bit, in two-level
pulse-position modulation at 10 Mb/s. The emitter cathode is tied to VBIAS off the macro and its anode
to the anode pin. Between pulses the anode is held at vdd, where the emitter sees VBIAS - vdd and stays
below its 6.0 V breakdown. A pulse on in switches the anode onto a discharged quench capacitor, and the
emitter avalanches until the anode has returned to VBIAS - 6.0 V.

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
     - Reset release. Low turns the anode reset on while the macro is ready. High between bursts.
   * - pd
     - input
     - vddl
     - Power-down, active high. Bias, divider and comparator are off.
   * - ready
     - output
     - vddl
     - High when enabled, vddl present and vdd above the brown-out trip.
   * - vref
     - input
     - 1.2 V
     - Reference from the chip bandgap, for the brown-out detector.
   * - anode
     - inout
     - 0 to vdd
     - Emitter anode.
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
     - 7.5 to 8.5 V, applied as below
   * - Temperature
     - -40 to 125 C

Sequencing
----------

The following order must be kept, because the emitter is forward-biased by the anode hold when VBIAS
is low, and reaches breakdown while held when vdd is low.

1. vddl and vdd are applied, with pd high.
2. pd is released only after vref has settled. The brown-out detector compares a divided vdd with vref,
   so a reference that is still rising lets ready go high far below the trip.
3. VBIAS is applied only after ready has first gone high. Until then VBIAS may rest at 0 V or float.
   It may stay applied in power-down.
4. The first burst is sent once VBIAS has settled. While VBIAS still rises the emitter stays in
   avalanche after a pulse, because CQ is charged at CQ dVBIAS/dt (about 8 uA at 4 V/us).
5. VBIAS is removed before vdd falls below 2.5 V.

rst must be held high between bursts, as the encoder does, so that the reset PMOS is off and only the
anode keeper (0.08 to 0.10 uA, vbias_late bench) flows forward while VBIAS is absent. A burst opens
with rst low for at least T/2 before its first in, and rst rises at least half a bit after its last
frame. A burst sent with VBIAS absent drives the emitter forward through the reset PMOS, 0.75 to
1.06 mA, during its reset windows.

After every power-down, ready must have gone low before pd is released again, so that the brown-out
decision is taken afresh.

Supply loss
-----------

Below the falling trip ready is low and no pulse is fired. On a collapse of vdd from 3.3 to 1.0 V in
200 ns, ready falls 133 to 168 ns after vdd passes 2.95 V (collapse bench). Below about 2 V a detector
that needs no bias holds ok and ready low. After a collapse ready returns only once vdd has passed the
rising trip and the comparator has decided afresh.

If VBIAS is not removed when vdd collapses, no circuit in the macro can stop the emission, because the
PMOS drains clamp the anode above the collapsed vdd. The emitter then carries (VBIAS - VBR - V_anode) /
1.45 kohm. With VBIAS at 8.0 V and vdd at 1.0 V this is 30 uA at ss_cold, 69 uA at tt and 143 uA at
ff_hot, with the anode at 1.96, 1.90 and 1.79 V (schematic, a deck that is not kept).

When vddl is lost, ok falls, the in shifter is forced to fire low and the rst shifter to hold high, and
ready is pulled low from the vdd side. On its return ready rises once vddl is above 1.15 to 1.42 V
(vddl_loss bench), where the shifters switch within a few ns. On a slow fall of vddl the shifters are
forced only once vddl is below 0.57 to 0.98 V, so a host must not send while vddl is under its range.

One bit
-------

A bit lasts eight periods T of an 80 MHz clock. Bit 0 fires in the first half and bit 1 in the second.
In the half that fires, rst rises at T/2, in rises at T, and both fall at 4T, the end of the half. In the
other half both stay low. The charge of a bit is the emitter current integrated over the in window at
the pin.

Characteristics
---------------

The figures come from ``signoff run signoff/goose.toml`` at the three locked corners with VBIAS at
8.0 V. The driver is simulated extracted from its layout (capacitance only) and every other block from
its schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Bench
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Charge per bit
     - pulse
     - 3.67 pC
     - 4.21 pC
     - 3.17 pC
     - 3.0 to 4.4 pC
   * - Emitter current below 10 uA after in rises
     - pulse
     - 18.4 ns
     - 22.0 ns
     - 16.4 ns
     - 30 ns
   * - Anode capacitance Cp, emitter excluded
     - parasitics
     - 102 fF
     - 104 fF
     - 98 fF
     -
   * - Switch-side capacitance Cs
     - parasitics
     - 55 fF
     - 56 fF
     - 56 fF
     -
   * - Falling brown-out trip, 30 samples
     - bod
     - 2.834 to 2.873 V
     - 2.831 to 2.869 V
     - 2.838 to 2.876 V
     - 2.80 to 2.95 V
   * - Power-down release to ready
     - wake
     - 0.44 to 0.69 us
     - 1.14 to 1.47 us
     - 0.25 to 0.43 us
     - 5 us
   * - Enabled idle vdd current
     - idle
     - 5.5 uA
     -
     -
     - 15 uA
   * - Power-down current, vdd and vddl
     - pd
     -
     -
     - up to 0.144 uA
     - 0.5 uA
   * - Forward current with VBIAS absent, rst high
     - vbias_late
     - 0.097 uA
     - 0.082 uA
     - 0.104 uA
     -
   * - vdd energy per bit at 10 Mb/s
     - prbs
     - 12.8 pJ
     -
     -
     - 8 pJ (stretch)

The charge at both temperature ends of each corner lies between 3.16 pC (ff, -40 C) and 4.24 pC
(ss, 125 C). The power-down current is largest with VBIAS at 0 V, where the anode keeper forward-biases
the emitter with about 0.1 uA.
