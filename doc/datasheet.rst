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
     - Reset release. Low turns the anode reset on while the macro is ready.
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
3. VBIAS is applied only after ready has first gone high. Until then VBIAS must float or rest at
   vdd - 0.4 V or above. It may stay applied in power-down.
4. VBIAS is removed before vdd falls below 2.5 V.

After every power-down, ready must have gone low before pd is released again, so that the brown-out
decision is taken afresh.

One bit
-------

A bit lasts eight periods T of an 80 MHz clock. Bit 0 fires in the first half and bit 1 in the second.
In the half that fires, rst rises at T/2, in rises at T, and both fall at 4T, the end of the half. In the
other half both stay low. The charge of a bit is the emitter current integrated over the in window at
the pin.

Characteristics
---------------

The figures are simulated on the schematic of every block by ``signoff run signoff/goose.toml``, at
the three locked corners with VBIAS at 8.0 V. No layout is drawn yet, so no figure is extracted.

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
     - 3.72 pC
     - 4.30 pC
     - 3.18 pC
     - 3.0 to 4.4 pC
   * - Emitter current below 10 uA after in rises
     - pulse
     - 18.5 ns
     - 22.1 ns
     - 16.4 ns
     - 30 ns
   * - Falling brown-out trip, 30 samples
     - bod
     - 2.831 to 2.865 V
     - 2.828 to 2.863 V
     - 2.835 to 2.869 V
     - 2.80 to 2.95 V
   * - Power-down release to ready
     - wake
     - 0.33 us
     - 0.71 us
     - 0.22 us
     - 5 us
   * - Enabled idle vdd current
     - idle
     - 5.4 uA
     -
     -
     - 15 uA
   * - Power-down current, vdd and vddl
     - pd
     - 0.097 uA
     - 0.081 uA
     - 0.138 uA
     - 0.5 uA
   * - vdd energy per bit at 10 Mb/s
     - prbs
     - 9.75 pJ
     -
     -
     - 8 pJ (stretch)

The power-down current is largest with VBIAS at 0 V, where the anode keeper forward-biases the emitter
with about 0.1 uA.
