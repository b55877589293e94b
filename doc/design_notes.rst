Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix that is in the tree.
Every figure is from the schematic. Where an entry names no bench, the figure was measured on the
circuit of the pulse or bod bench by a deck that is not kept in the project.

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

Bias
----

False slow settling of the bias current
   With trapezoidal integration the current through the zero-volt sense source rang and seemed to
   decay from 1.02 to 0.91 uA over 6 us. The bod and startup benches use Gear integration.

Long devices without a model
   L = 50 and 100 um gave "could not find a valid modelname", because the kit's models stop at
   L = 20 um. Long devices are series stacks of L = 20 um devices.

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
   At 20 mV overdrive the comparator responds in 232 ns falling and 389 ns rising at tt (281 and 460 ns
   at ss_cold) against 100 ns, measured by a deck that is not kept in the project. The latch nodes swing about 1 V on about 0.3 uA of imbalance. Smaller
   loads, a 1.5 uA tail and a resized output stage brought it down from about 490 ns. Going further
   costs load matching or the 2.5 uA comparator budget, which is used up at ff_hot. No row gates the
   response, the dip row passes, and the miss stays on the list of open items.

Level shifter
-------------

Input inverter leakage
   The 1.8 V input inverter leaked 206 nA from vddl at ff_hot with its input high, which is the steady
   state of the pd shifter in power-down. L = 0.5 um brings it to 30 pA or less. That slowed the ss_cold
   fall to 1.15 ns, so the PMOS was widened to 3 um, which gives 0.77 ns.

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
